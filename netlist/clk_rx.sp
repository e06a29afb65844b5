* clk_rx
.subckt clk_rx in settle clk clkb vdd vss

* self-biased amplifier
Nap amp in vdd vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07 ; 6:4 puts the trip point where the limited output has 50% duty
Nan amp in vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07 ; gain about 27 at tt
Rf in amp {2.7meg*res_scale} ; Rf C_in / (1 + A) of 5.9 ns at ff_cold

* settle bias
Nrp vm vm vdd vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07 ; replica of the amplifier, so the plate settles at its trip point
Nrn vm vm vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07

* settle switch
* the gates ramp over about 1 ns so the switch opens over several clock periods and the ripple
* that the clock drives through Rs is not frozen onto the plate at release
Nsp settleb settle vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nsn settleb settle vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Rgn settle gaten {100k*res_scale}
Cgn gaten vss {10f*cap_scale}
Rgp settleb gatep {100k*res_scale}
Cgp gatep vss {10f*cap_scale}
Ntn in gaten tap vss nmos_lvt l=20n nfin=10 asej=1.458e-14 adej=1.458e-14 psej=1.62e-06 pdej=1.62e-06 ; well below Rs, so the path stays linear
Ntp in gatep tap vdd pmos_lvt l=20n nfin=10 asej=1.458e-14 adej=1.458e-14 psej=1.62e-06 pdej=1.62e-06
Rs tap vm {3k*res_scale} ; about 0.4 ns settling constant on the plate at tt

* limiting
Nl1p lim1 amp vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06 ; 8:5 centres the duty of clk and clkb at the far end of the spine
Nl1n lim1 amp vss vss nmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=8.1e-07 pdej=8.1e-07
Nl2p lim2 lim1 vdd vdd pmos_lvt l=20n nfin=7 asej=1.0206e-14 adej=1.0206e-14 psej=1.134e-06 pdej=1.134e-06 ; 7:6 balances rise and fall
Nl2n lim2 lim1 vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07

* phase splitter
Ndp splitb lim2 vdd vdd pmos_lvt l=20n nfin=7 asej=1.0206e-14 adej=1.0206e-14 psej=1.134e-06 pdej=1.134e-06
Ndn splitb lim2 vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Ngn lim2 vdd split vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07 ; pass gate matches the inverter delay
Ngp lim2 vss split vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06 ; wider pmos for equal rise and fall through the gate
Nk1p split splitb vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; weak cross-coupling pulls the two phases together
Nk1n split splitb vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nk2p splitb split vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nk2n splitb split vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07

* output drivers
Nop clk splitb vdd vdd pmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06 ; drives an 8-fin clk_buf input and wire
Non clk splitb vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06
Nobp clkb split vdd vdd pmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06
Nobn clkb split vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06
Nx1p clk clkb vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07 ; output cross-coupling trims the last skew
Nx1n clk clkb vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nx2p clkb clk vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nx2n clkb clk vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07

* wire loads
Cwamp amp vss {0.15f*cap_scale*wire_scale}
Cwvm vm vss {0.15f*cap_scale*wire_scale}
Cwsettleb settleb vss {0.15f*cap_scale*wire_scale}
Cwgaten gaten vss {0.15f*cap_scale*wire_scale}
Cwgatep gatep vss {0.15f*cap_scale*wire_scale}
Cwtap tap vss {0.15f*cap_scale*wire_scale}
Cwlim1 lim1 vss {0.15f*cap_scale*wire_scale}
Cwlim2 lim2 vss {0.15f*cap_scale*wire_scale}
Cwsplit split vss {0.15f*cap_scale*wire_scale}
Cwsplitb splitb vss {0.15f*cap_scale*wire_scale}
Cwclk clk vss {0.15f*cap_scale*wire_scale}
Cwclkb clkb vss {0.15f*cap_scale*wire_scale}
.ends

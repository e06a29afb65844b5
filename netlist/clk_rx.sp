* clk_rx
.subckt clk_rx in settle clk clkb vdd vss

* self-biased amplifier
Nap amp in vdd vdd pmos_lvt l=20n nfin=6 ; 6:4 puts the trip point where the limited output has 50% duty
Nan amp in vss vss nmos_lvt l=20n nfin=4 ; gain about 27 at tt
Rf in amp {2.7meg*res_scale} ; Rf C_in / (1 + A) of 5.9 ns at ff_cold

* settle bias
Nrp vm vm vdd vdd pmos_lvt l=20n nfin=6 ; replica of the amplifier, so the plate settles at its trip point
Nrn vm vm vss vss nmos_lvt l=20n nfin=4

* settle switch
* the gates ramp over about 1 ns so the switch opens over several clock periods and the ripple
* that the clock drives through Rs is not frozen onto the plate at release
Nsp settleb settle vdd vdd pmos_lvt l=20n nfin=1
Nsn settleb settle vss vss nmos_lvt l=20n nfin=1
Rgn settle gaten {100k*res_scale}
Cgn gaten vss {10f*cap_scale}
Rgp settleb gatep {100k*res_scale}
Cgp gatep vss {10f*cap_scale}
Ntn in gaten tap vss nmos_lvt l=20n nfin=10 ; well below Rs, so the path stays linear
Ntp in gatep tap vdd pmos_lvt l=20n nfin=10
Rs tap vm {3k*res_scale} ; about 0.4 ns settling constant on the plate at tt

* limiting
Nl1p lim1 amp vdd vdd pmos_lvt l=20n nfin=5 ; 5:4 and 7:6 balance rise and fall
Nl1n lim1 amp vss vss nmos_lvt l=20n nfin=4
Nl2p lim2 lim1 vdd vdd pmos_lvt l=20n nfin=7
Nl2n lim2 lim1 vss vss nmos_lvt l=20n nfin=6

* phase splitter
Ndp splitb lim2 vdd vdd pmos_lvt l=20n nfin=7
Ndn splitb lim2 vss vss nmos_lvt l=20n nfin=6
Ngn lim2 vdd split vss nmos_lvt l=20n nfin=6 ; pass gate matches the inverter delay
Ngp lim2 vss split vdd pmos_lvt l=20n nfin=8 ; wider pmos for equal rise and fall through the gate
Nk1p split splitb vdd vdd pmos_lvt l=20n nfin=2 ; weak cross-coupling pulls the two phases together
Nk1n split splitb vss vss nmos_lvt l=20n nfin=2
Nk2p splitb split vdd vdd pmos_lvt l=20n nfin=2
Nk2n splitb split vss vss nmos_lvt l=20n nfin=2

* output drivers
Nop clk splitb vdd vdd pmos_lvt l=20n nfin=14 ; drives an 8-fin clk_buf input and wire
Non clk splitb vss vss nmos_lvt l=20n nfin=12
Nobp clkb split vdd vdd pmos_lvt l=20n nfin=14
Nobn clkb split vss vss nmos_lvt l=20n nfin=12
Nx1p clk clkb vdd vdd pmos_lvt l=20n nfin=3 ; output cross-coupling trims the last skew
Nx1n clk clkb vss vss nmos_lvt l=20n nfin=3
Nx2p clkb clk vdd vdd pmos_lvt l=20n nfin=3
Nx2n clkb clk vss vss nmos_lvt l=20n nfin=3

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

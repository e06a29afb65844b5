* ref_dac
.subckt ref_dac c0 c1 c2 c3 c4 c5 c6 out vdd vss

* code complements
Nc0p c0_b c0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc0n c0_b c0 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc1p c1_b c1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc1n c1_b c1 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc2p c2_b c2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc2n c2_b c2 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc3p c3_b c3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc3n c3_b c3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc4p c4_b c4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc4n c4_b c4 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc5p c5_b c5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc5n c5_b c5 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc6p c6_b c6 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc6n c6_b c6 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* leg switches
* fins follow the leg conductance from 16 down to one, so a switch's resistance is the same fraction
* of every leg and its spread over corners moves the gain, not the steps; the two smallest legs keep
* one fin, a smaller fraction still
Ns0p leg0 c0_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ns0n leg0 c0_b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ns1p leg1 c1_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ns1n leg1 c1_b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ns2p leg2 c2_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ns2n leg2 c2_b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Ns3p leg3 c3_b vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Ns3n leg3 c3_b vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Ns4p leg4 c4_b vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Ns4n leg4 c4_b vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Ns5p leg5 c5_b vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Ns5n leg5 c5_b vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Ns6p leg6 c6_b vdd vdd pmos_lvt l=20n nfin=16 asej=2.3328e-14 adej=2.3328e-14 psej=2.592e-06 pdej=2.592e-06 ; 16 fins, about 2% of its leg at ss_hot
Ns6n leg6 c6_b vss vss nmos_lvt l=20n nfin=16 asej=2.3328e-14 adej=2.3328e-14 psej=2.592e-06 pdej=2.592e-06

* binary legs, 1/160 of vdd a code step
R0 leg0 out {1.536meg*res_scale}
R1 leg1 out {768k*res_scale}
R2 leg2 out {384k*res_scale}
R3 leg3 out {192k*res_scale}
R4 leg4 out {96k*res_scale}
R5 leg5 out {48k*res_scale}
R6 leg6 out {24k*res_scale}

* span, 16 times the smallest leg's conductance to vdd and 17 to vss put code 0 at 0.1 of vdd
Rtop out vdd {96k*res_scale}
Rbottom out vss {90.353k*res_scale}

* decoupling
Cdec out vss {250f*cap_scale} ; slicer kickback 1.3 mV at ff, half-scale settling 17 ns at ss_cold

* wire loads
Cwc0_b c0_b vss {0.15f*cap_scale*wire_scale}
Cwc1_b c1_b vss {0.15f*cap_scale*wire_scale}
Cwc2_b c2_b vss {0.15f*cap_scale*wire_scale}
Cwc3_b c3_b vss {0.15f*cap_scale*wire_scale}
Cwc4_b c4_b vss {0.15f*cap_scale*wire_scale}
Cwc5_b c5_b vss {0.15f*cap_scale*wire_scale}
Cwc6_b c6_b vss {0.15f*cap_scale*wire_scale}
Cwleg0 leg0 vss {0.15f*cap_scale*wire_scale}
Cwleg1 leg1 vss {0.15f*cap_scale*wire_scale}
Cwleg2 leg2 vss {0.15f*cap_scale*wire_scale}
Cwleg3 leg3 vss {0.15f*cap_scale*wire_scale}
Cwleg4 leg4 vss {0.15f*cap_scale*wire_scale}
Cwleg5 leg5 vss {0.15f*cap_scale*wire_scale}
Cwleg6 leg6 vss {0.15f*cap_scale*wire_scale}
Cwout out vss {0.15f*cap_scale*wire_scale}
.ends

* rx_amp
.subckt rx_amp in settle out vdd vss

* gain network
R1 in sum {2meg*res_scale} ; with R2 and Rf, sets the plate's time constant: at 1 meg PRBS7 moved the mid level 6.5 mV at ff_hot, at 2 meg 3.6
C1 in sum {3f*cap_scale} ; 3 fF on the plate, inside its 4 fF input budget
R2 out sum {2.3meg*res_scale} ; makes up the finite loop gain, closed-loop gain near 1.05
C2 out sum {2.24f*cap_scale} ; with the inverter's own gate-drain capacitance about 2.6 fF, so the gain at 1 GHz tracks the dc gain

* amplifier
Nn out sum vss vss nmos_lvt l=20n nfin=16 asej=2.3328e-14 adej=2.3328e-14 psej=2.592e-06 pdej=2.592e-06 ; 28 ps 10-90 into two slicers at ss_hot
Np out sum vdd vdd pmos_lvt l=20n nfin=16 asej=2.3328e-14 adej=2.3328e-14 psej=2.592e-06 pdej=2.592e-06 ; matches the nmos, trip near vdd/2

* plate bias
Rf out in {2meg*res_scale}

* settle switch
* the gates ramp over about 1 ns, so the switch opens over many bits and the ripple that
* 1010 drives through it is not frozen onto the plate at release
Nnsi settle_n settle vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npsi settle_n settle vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Rgn settle gate_n {100k*res_scale}
Cgn gate_n vss {10f*cap_scale}
Rgp settle_n gate_p {100k*res_scale}
Cgp gate_p vss {10f*cap_scale}
Nnsw in gate_n switch vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07 ; 2 kohm at mid rail, under Rsettle so the path stays linear
Npsw in gate_p switch vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Rsettle switch out {6k*res_scale} ; 8 kohm with the switch, the plate reaches the 1010 mean within 32 bits at ss

* wire
Cwin in vss {0.15f*cap_scale*wire_scale}
Cwsum sum vss {0.15f*cap_scale*wire_scale}
Cwout out vss {0.15f*cap_scale*wire_scale}
Cwswitch switch vss {0.15f*cap_scale*wire_scale}
Cwsettle_n settle_n vss {0.15f*cap_scale*wire_scale}
Cwgate_n gate_n vss {0.15f*cap_scale*wire_scale}
Cwgate_p gate_p vss {0.15f*cap_scale*wire_scale}
.ends

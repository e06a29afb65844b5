* rx_amp
.subckt rx_amp in settle out vdd vss

* gain network
R1 in sum {1meg*res_scale}
C1 in sum {3f*cap_scale} ; 3 fF on the plate, inside its 4 fF input budget
R2 out sum {1.15meg*res_scale} ; 1.15 makes up the finite loop gain, closed-loop gain near 1.05
C2 out sum {2.24f*cap_scale} ; with the inverter's own gate-drain capacitance about 2.6 fF, so the gain at 1 GHz tracks the dc gain

* amplifier
Nn out sum vss vss nmos_lvt l=20n nfin=16 ; 28 ps 10-90 into two slicers at ss_hot
Np out sum vdd vdd pmos_lvt l=20n nfin=16 ; matches the nmos, trip near vdd/2

* plate bias
Rf out in {1meg*res_scale}

* settle switch
Nnsw in settle switch vss nmos_lvt l=20n nfin=1
Npsw in settle_n switch vdd pmos_lvt l=20n nfin=1
Rsettle switch out {25k*res_scale} ; slow enough that the plate settles to the pattern mean, not to each run
Nnsi settle_n settle vss vss nmos_lvt l=20n nfin=1
Npsi settle_n settle vdd vdd pmos_lvt l=20n nfin=1

* wire
Cwin in vss {0.15f*cap_scale*wire_scale}
Cwsum sum vss {0.15f*cap_scale*wire_scale}
Cwout out vss {0.15f*cap_scale*wire_scale}
Cwswitch switch vss {0.15f*cap_scale*wire_scale}
Cwsettle_n settle_n vss {0.15f*cap_scale*wire_scale}
.ends

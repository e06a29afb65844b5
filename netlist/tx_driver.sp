* tx_driver
.subckt tx_driver_segment in en seg vdd vss

* enable complement
Nenn en_n en vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nenp en_n en vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* gate, nor of in and en_n
Ngpe gate_p en_n vdd vdd pmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.1016e-14 psej=1.944e-06 pdej=1.464e-06 ; static enable, wide so the stack rises like 4 fins alone
Ngpi gate in gate_p vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=5.832e-15 psej=4.88e-07 pdej=6.48e-07 ; 4+4 fins a segment keeps the mux load at 24+24
Ngni gate in vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Ngne gate en_n vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; holds gate low only

* predriver
Npdn drive gate vss vss nmos_lvt l=20n nfin=7 asej=1.0206e-14 adej=1.0206e-14 psej=1.134e-06 pdej=1.134e-06 ; fanout about 3 into the output stage
Npdp drive gate vdd vdd pmos_lvt l=20n nfin=7 asej=1.0206e-14 adej=1.0206e-14 psej=1.134e-06 pdej=1.134e-06 ; matches the slow rise of the nor stack

* output
Nonp seg drive vdd vdd pmos_lvt l=20n nfin=23 asej=3.3534e-14 adej=3.3534e-14 psej=3.726e-06 pdej=3.726e-06 ; 14 ps 10-90 into the plate at tt, rise and fall delay within 0.5 ps
Nonn seg drive vss vss nmos_lvt l=20n nfin=18 asej=2.6244e-14 adej=2.6244e-14 psej=2.916e-06 pdej=2.916e-06 ; 14 ps 10-90 into the plate at tt, also holds a disabled plate at vss

* wire
Cwen_n en_n vss {0.15f*cap_scale*wire_scale}
Cwgate_p gate_p vss {0.15f*cap_scale*wire_scale}
Cwgate gate vss {0.15f*cap_scale*wire_scale}
Cwdrive drive vss {0.15f*cap_scale*wire_scale}
Cwseg seg vss {0.15f*cap_scale*wire_scale}
.ends

.subckt tx_driver in en0 en1 en2 en3 en4 en5 seg0 seg1 seg2 seg3 seg4 seg5 vdd vss
Xseg0 in en0 seg0 vdd vss tx_driver_segment
Xseg1 in en1 seg1 vdd vss tx_driver_segment
Xseg2 in en2 seg2 vdd vss tx_driver_segment
Xseg3 in en3 seg3 vdd vss tx_driver_segment
Xseg4 in en4 seg4 vdd vss tx_driver_segment
Xseg5 in en5 seg5 vdd vss tx_driver_segment
.ends

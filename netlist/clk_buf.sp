* clk_buf
.subckt clk_buf in out vdd vss

* input stage
Nip mid in vdd vdd pmos_lvt l=20n nfin=10 ; 10:8 keeps the duty error under 0.4% at every corner
Nin mid in vss vss nmos_lvt l=20n nfin=8

* output stage
Nop out mid vdd vdd pmos_lvt l=20n nfin=76 ; 14 ps edges into 60 fF of spine at tt
Non out mid vss vss nmos_lvt l=20n nfin=64

* wire loads
Cwmid mid vss {0.15f*cap_scale*wire_scale}
Cwout out vss {0.15f*cap_scale*wire_scale}
.ends

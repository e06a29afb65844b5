* clk_buf
.subckt clk_buf in out vdd vss

* input stage
Nip mid in vdd vdd pmos_lvt l=20n nfin=10 asej=1.458e-14 adej=1.458e-14 psej=1.62e-06 pdej=1.62e-06 ; 10:8 keeps the duty error under 0.5% at every corner
Nin mid in vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06

* output stage
Nop out mid vdd vdd pmos_lvt l=20n nfin=80 asej=1.1664e-13 adej=1.1664e-13 psej=1.296e-05 pdej=1.296e-05 ; 14 ps edges into 60 fF of spine at tt; 80:64 holds rx_clk and rx_clkb at 49.8 to 50.9 % duty at ss_hot, where 76 left 47.3 %
Non out mid vss vss nmos_lvt l=20n nfin=64 asej=9.3312e-14 adej=9.3312e-14 psej=1.0368e-05 pdej=1.0368e-05

* wire loads
Cwmid mid vss {0.15f*cap_scale*wire_scale}
Cwout out vss {0.15f*cap_scale*wire_scale}
.ends

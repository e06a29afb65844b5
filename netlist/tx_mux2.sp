* tx_mux2
.subckt tx_mux2_latch d en enb q vdd vss

* pass gate
Npn d en store vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; 2 fins for a fast pass at 6.4 GHz
Npp d enb store vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07

* output inverter
Non q store vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; 2 fins to drive the next pass gate or select
Nop q store vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07

* keeper, on while the pass gate is off
Nkp1 keep_p q vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07
Nkp2 store en keep_p vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nkn2 store enb keep_n vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nkn1 keep_n q vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07

* wire
Cwstore store vss {0.15f*cap_scale*wire_scale}
Cwkeep_p keep_p vss {0.15f*cap_scale*wire_scale}
Cwkeep_n keep_n vss {0.15f*cap_scale*wire_scale}
Cwq q vss {0.15f*cap_scale*wire_scale}
.ends

.subckt tx_mux2 d_even d_odd clk clkb out vdd vss

* local clocks
* two inverters on each phase, as tx_mux4 buffers its clocks, so the capture moves with tx_mux4's output
* over corners and wire loads, and the slow far-end edges of the spine are restored at the bit
Nc1n clk_mid clk vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; 2 fins, the only load this bit puts on the spine
Nc1p clk_mid clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nc2n ck clk_mid vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07 ; 4 fins for 18 fins of latch and select gates
Nc2p ck clk_mid vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Ncb1n clkb_mid clkb vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Ncb1p clkb_mid clkb vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Ncb2n ckb clkb_mid vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Ncb2p ckb clkb_mid vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07

* retiming, both bits captured on the rising edge of ck
Xeven d_even ckb ck even_b vdd vss tx_mux2_latch
Xodda d_odd ckb ck odd_b vdd vss tx_mux2_latch
Xoddb odd_b ck ckb odd vdd vss tx_mux2_latch
Nobn odd_r odd vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; 2 fins to match the even latch output
Nobp odd_r odd vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07

* select, even while ck is high and odd while ckb is high
Nep1 even_p even_b vdd vdd pmos_lvt l=20n nfin=5 asej=7.29e-15 adej=4.59e-15 psej=8.1e-07 pdej=6.1e-07 ; 5 fins so the stacked pull-up matches the pull-down
Nep2 mid ckb even_p vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=7.29e-15 psej=6.1e-07 pdej=8.1e-07
Nen2 mid ck even_n vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=5.832e-15 psej=4.88e-07 pdej=6.48e-07 ; 4 fins to drive the output buffer
Nen1 even_n even_b vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=3.672e-15 psej=6.48e-07 pdej=4.88e-07
Nop1 odd_p odd_r vdd vdd pmos_lvt l=20n nfin=5 asej=7.29e-15 adej=4.59e-15 psej=8.1e-07 pdej=6.1e-07
Nop2 mid ck odd_p vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=7.29e-15 psej=6.1e-07 pdej=8.1e-07
Non2 mid ckb odd_n vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=5.832e-15 psej=4.88e-07 pdej=6.48e-07
Non1 odd_n odd_r vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=3.672e-15 psej=6.48e-07 pdej=4.88e-07

* output buffer
Nb1n out_b mid vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07 ; taper toward the driver load
Nb1p out_b mid vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Nb2n out out_b vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06 ; 24 plus 24 fins of driver gates
Nb2p out out_b vdd vdd pmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06

* wire
Cwclk_mid clk_mid vss {0.15f*cap_scale*wire_scale}
Cwck ck vss {0.15f*cap_scale*wire_scale}
Cwclkb_mid clkb_mid vss {0.15f*cap_scale*wire_scale}
Cwckb ckb vss {0.15f*cap_scale*wire_scale}
Cwodd_r odd_r vss {0.15f*cap_scale*wire_scale}
Cweven_p even_p vss {0.15f*cap_scale*wire_scale}
Cweven_n even_n vss {0.15f*cap_scale*wire_scale}
Cwodd_p odd_p vss {0.15f*cap_scale*wire_scale}
Cwodd_n odd_n vss {0.15f*cap_scale*wire_scale}
Cwmid mid vss {0.15f*cap_scale*wire_scale}
Cwout_b out_b vss {0.15f*cap_scale*wire_scale}
Cwout out vss {0.15f*cap_scale*wire_scale}
.ends

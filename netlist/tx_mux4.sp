* tx_mux4
.subckt tx_mux4_latch d en enb q vdd vss

* pass gate
Npn d en store vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; 2 fins to settle early in the phase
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

.subckt tx_mux4_select a b sel selb out vdd vss

* a while sel is high, b while selb is high
Nap1 a_p a vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=1.836e-15 psej=3.24e-07 pdej=2.44e-07 ; 2 fins because each leg is a stack of two
Nap2 mid selb a_p vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=2.916e-15 psej=2.44e-07 pdej=3.24e-07
Nan2 mid sel a_n vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=2.916e-15 psej=2.44e-07 pdej=3.24e-07
Nan1 a_n a vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=1.836e-15 psej=3.24e-07 pdej=2.44e-07
Nbp1 b_p b vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=1.836e-15 psej=3.24e-07 pdej=2.44e-07
Nbp2 mid sel b_p vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=2.916e-15 psej=2.44e-07 pdej=3.24e-07
Nbn2 mid selb b_n vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=2.916e-15 psej=2.44e-07 pdej=3.24e-07
Nbn1 b_n b vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=1.836e-15 psej=3.24e-07 pdej=2.44e-07

* output inverter
Non out mid vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; 2 fins to drive the next pass gate or select
Nop out mid vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07

* wire
Cwa_p a_p vss {0.15f*cap_scale*wire_scale}
Cwa_n a_n vss {0.15f*cap_scale*wire_scale}
Cwb_p b_p vss {0.15f*cap_scale*wire_scale}
Cwb_n b_n vss {0.15f*cap_scale*wire_scale}
Cwmid mid vss {0.15f*cap_scale*wire_scale}
Cwout out vss {0.15f*cap_scale*wire_scale}
.ends

.subckt tx_mux4 d0 d1 d2 d3 clk1g6 clk3g2 out vdd vss

* local clocks
Nc1bn c1b clk1g6 vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; each clock phase drives six latches and two selects
Nc1bp c1b clk1g6 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nc1n c1 c1b vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nc1p c1 c1b vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nc3bn c3b clk3g2 vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; each clock phase drives three latches and a select
Nc3bp c3b clk3g2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nc3n c3 c3b vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nc3p c3 c3b vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07

* first stage, all four bits captured on the falling edge of clk1g6
X0 d0 c1 c1b d0_b vdd vss tx_mux4_latch
N0n d0_r d0_b vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; 2 fins to drive a select input
N0p d0_r d0_b vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
X2a d2 c1 c1b d2_b vdd vss tx_mux4_latch
X2b d2_b c1b c1 d2_r vdd vss tx_mux4_latch
Xsel02 d0_r d2_r c1b c1 even vdd vss tx_mux4_select
X1 d1 c1 c1b d1_b vdd vss tx_mux4_latch
N1n d1_r d1_b vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
N1p d1_r d1_b vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
X3a d3 c1 c1b d3_b vdd vss tx_mux4_latch
X3b d3_b c1b c1 d3_r vdd vss tx_mux4_latch
Xsel13 d1_r d3_r c1b c1 odd vdd vss tx_mux4_select

* second stage, both halves captured on the falling edge of clk3g2
* clk1g6 has to toggle on the rising edge of clk3g2, so the first stage settles half a cycle before this capture
Xeven even c3 c3b even_b vdd vss tx_mux4_latch
Nen even_r even_b vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nep even_r even_b vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Xodda odd c3 c3b odd_b vdd vss tx_mux4_latch
Xoddb odd_b c3b c3 odd_r vdd vss tx_mux4_latch
Xsel even_r odd_r c3b c3 out vdd vss tx_mux4_select

* wire
Cwc1b c1b vss {0.15f*cap_scale*wire_scale}
Cwc1 c1 vss {0.15f*cap_scale*wire_scale}
Cwc3b c3b vss {0.15f*cap_scale*wire_scale}
Cwc3 c3 vss {0.15f*cap_scale*wire_scale}
Cwd0_r d0_r vss {0.15f*cap_scale*wire_scale}
Cwd1_r d1_r vss {0.15f*cap_scale*wire_scale}
Cweven_r even_r vss {0.15f*cap_scale*wire_scale}
.ends

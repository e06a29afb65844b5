* deser4
.subckt deser4_latch d en enb q qb vdd vss
* pass
Nnpass x en d vss nmos_lvt l=20n nfin=1
Nppass x enb d vdd pmos_lvt l=20n nfin=1

* forward
Nnfwd1 qb x vss vss nmos_lvt l=20n nfin=1
Npfwd1 qb x vdd vdd pmos_lvt l=20n nfin=1
Nnfwd2 q qb vss vss nmos_lvt l=20n nfin=1
Npfwd2 q qb vdd vdd pmos_lvt l=20n nfin=1

* hold
Nnhold x enb q vss nmos_lvt l=20n nfin=1
Nphold x en q vdd pmos_lvt l=20n nfin=1

Cwx x vss {0.15f*cap_scale*wire_scale}
Cwq q vss {0.15f*cap_scale*wire_scale}
Cwqb qb vss {0.15f*cap_scale*wire_scale}
.ends

.subckt deser4_bypass_latch d en enb bypass bypass_b q qb vdd vss
* pass
Nnpass x en d vss nmos_lvt l=20n nfin=1
Nppass x enb d vdd pmos_lvt l=20n nfin=1
Nnbypass x bypass d vss nmos_lvt l=20n nfin=1
Npbypass x bypass_b d vdd pmos_lvt l=20n nfin=1

* forward
Nnfwd1 qb x vss vss nmos_lvt l=20n nfin=1
Npfwd1 qb x vdd vdd pmos_lvt l=20n nfin=1
Nnfwd2 q qb vss vss nmos_lvt l=20n nfin=1
Npfwd2 q qb vdd vdd pmos_lvt l=20n nfin=1

* hold, cut while bypassed
Nnhold hold enb q vss nmos_lvt l=20n nfin=1
Nphold hold en q vdd pmos_lvt l=20n nfin=1
Nnholdcut x bypass_b hold vss nmos_lvt l=20n nfin=1
Npholdcut x bypass hold vdd pmos_lvt l=20n nfin=1

Cwx x vss {0.15f*cap_scale*wire_scale}
Cwhold hold vss {0.15f*cap_scale*wire_scale}
Cwq q vss {0.15f*cap_scale*wire_scale}
Cwqb qb vss {0.15f*cap_scale*wire_scale}
.ends

.subckt deser4_out_latch d en enb q vdd vss
* pass
Nnpass x en d vss nmos_lvt l=20n nfin=1
Nppass x enb d vdd pmos_lvt l=20n nfin=1

* forward
Nnfwd1 qb x vss vss nmos_lvt l=20n nfin=1
Npfwd1 qb x vdd vdd pmos_lvt l=20n nfin=1
Nnfwd2 q qb vss vss nmos_lvt l=20n nfin=2 ; logic input and its wire
Npfwd2 q qb vdd vdd pmos_lvt l=20n nfin=2 ; logic input and its wire

* hold
Nnhold x enb q vss nmos_lvt l=20n nfin=1
Nphold x en q vdd pmos_lvt l=20n nfin=1

Cwx x vss {0.15f*cap_scale*wire_scale}
Cwq q vss {0.15f*cap_scale*wire_scale}
Cwqb qb vss {0.15f*cap_scale*wire_scale}
.ends

.subckt deser4 d clk strobe_in strobe_sel strobe_out q0 q1 q2 q3 vdd vss
* clock phases
Nnckb ckb clk vss vss nmos_lvt l=20n nfin=2 ; drives ck and the frame latch
Npckb ckb clk vdd vdd pmos_lvt l=20n nfin=2 ; drives ck and the frame latch
Nnck ck ckb vss vss nmos_lvt l=20n nfin=3 ; 22 fins of latch and inverter gates
Npck ck ckb vdd vdd pmos_lvt l=20n nfin=3 ; 22 fins of latch and inverter gates
Nnckb2 ckb2 ck vss vss nmos_lvt l=20n nfin=3 ; 16 fins of latch gates
Npckb2 ckb2 ck vdd vdd pmos_lvt l=20n nfin=3 ; 16 fins of latch gates

* strobe phase select
Nnselb sel_b strobe_sel vss vss nmos_lvt l=20n nfin=1
Npselb sel_b strobe_sel vdd vdd pmos_lvt l=20n nfin=1
Nnmux1 phase_a strobe_sel ck vss nmos_lvt l=20n nfin=1
Npmux1 phase_a sel_b ck vdd pmos_lvt l=20n nfin=1
Nnmux2 phase_a sel_b ckb2 vss nmos_lvt l=20n nfin=1
Npmux2 phase_a strobe_sel ckb2 vdd pmos_lvt l=20n nfin=1
Nnmux3 phase_ab strobe_sel ckb2 vss nmos_lvt l=20n nfin=1
Npmux3 phase_ab sel_b ckb2 vdd pmos_lvt l=20n nfin=1
Nnmux4 phase_ab sel_b ck vss nmos_lvt l=20n nfin=1
Npmux4 phase_ab strobe_sel ck vdd pmos_lvt l=20n nfin=1

* strobe retiming
* the first latch samples on the edge that strobe_sel picks, so both phases see the same path,
* and the second is bypassed for the falling edge, so the frame always starts on a falling edge of clk
Xretime_a strobe_in phase_a phase_ab retime_a retime_ab vdd vss deser4_latch
Xretime_b retime_a ck ckb2 strobe_sel sel_b retime_b retime_bb vdd vss deser4_bypass_latch

* the frame latch opens on clk itself to get strobe_out to the odd deserialiser early
Xframe retime_b ckb clk strobe_out frame_b vdd vss deser4_latch

* load window, the high phase of clk before the falling edge that starts the frame
Nnload1 load retime_bb vss vss nmos_lvt l=20n nfin=1
Nnload2 load strobe_out vss vss nmos_lvt l=20n nfin=1
Npload1 loadmid strobe_out vdd vdd pmos_lvt l=20n nfin=2 ; series pair
Npload2 load retime_bb loadmid vdd pmos_lvt l=20n nfin=2 ; series pair
Nnloadb load_b load vss vss nmos_lvt l=20n nfin=1
Nploadb load_b load vdd vdd pmos_lvt l=20n nfin=1

* shift register
Xshift0m d ckb2 ck shift0m shift0m_b vdd vss deser4_latch
Xshift0s shift0m ck ckb2 shift0 shift0_b vdd vss deser4_latch
Xshift1m shift0 ckb2 ck shift1m shift1m_b vdd vss deser4_latch
Xshift1s shift1m ck ckb2 shift1 shift1_b vdd vss deser4_latch
Xshift2m shift1 ckb2 ck shift2m shift2m_b vdd vss deser4_latch
Xshift2s shift2m ck ckb2 shift2 shift2_b vdd vss deser4_latch

* output register
* q3 is taken straight from d, which holds the newest decision across the closing falling edge
Xout0 shift2 load load_b q0 vdd vss deser4_out_latch
Xout1 shift1 load load_b q1 vdd vss deser4_out_latch
Xout2 shift0 load load_b q2 vdd vss deser4_out_latch
Xout3 d load load_b q3 vdd vss deser4_out_latch

Cwckb ckb vss {0.15f*cap_scale*wire_scale}
Cwck ck vss {0.15f*cap_scale*wire_scale}
Cwckb2 ckb2 vss {0.15f*cap_scale*wire_scale}
Cwsel_b sel_b vss {0.15f*cap_scale*wire_scale}
Cwphase_a phase_a vss {0.15f*cap_scale*wire_scale}
Cwphase_ab phase_ab vss {0.15f*cap_scale*wire_scale}
Cwload load vss {0.15f*cap_scale*wire_scale}
Cwload_b load_b vss {0.15f*cap_scale*wire_scale}
Cwloadmid loadmid vss {0.15f*cap_scale*wire_scale}
.ends

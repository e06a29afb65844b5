* deser4
.subckt deser4_latch d en enb q qb vdd vss
* pass
Nnpass x en d vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nppass x enb d vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* forward
Nnfwd1 qb x vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npfwd1 qb x vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnfwd2 q qb vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npfwd2 q qb vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* hold
Nnhold x enb q vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nphold x en q vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

Cwx x vss {0.15f*cap_scale*wire_scale}
.ends

.subckt deser4_out_latch d en enb q vdd vss
* pass
Nnpass x en d vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nppass x enb d vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* forward
Nnfwd1 qb x vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npfwd1 qb x vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnfwd2 q qb vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; logic input and its wire
Npfwd2 q qb vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07

* hold
* the loop closes through its own inverter rather than through q, so a write need not wait for q
* to drive its logic input; through q, short load pulses at ss_hot lost their writes
Nnkeep keep qb vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npkeep keep qb vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnhold x enb keep vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nphold x en keep vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

Cwx x vss {0.15f*cap_scale*wire_scale}
Cwqb qb vss {0.15f*cap_scale*wire_scale}
Cwkeep keep vss {0.15f*cap_scale*wire_scale}
.ends

.subckt deser4 d clk strobe_in strobe_sel strobe_out q0 q1 q2 q3 vdd vss
* clock phases
Nnckb ckb clk vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07 ; 3 fins into ck and the frame stage
Npckb ckb clk vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nnck ck ckb vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07 ; 4 fins into the switches of nine latches
Npck ck ckb vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Nnlate_b late_b ck vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 ; 1 fin, a slow copy of clk: the sample stages close late, so the odd deser4 keeps set-up on the even strobe_out with its clock 39 ps early
Nplate_b late_b ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnlate late late_b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nplate late late_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* strobe retiming, sampled on the rising edge of clk
Nprise_data rise_pmid strobe_in vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=1.836e-15 psej=3.24e-07 pdej=2.44e-07 ; 2 fins for a short set-up on the rising edge
Nprise_clock rise_b late rise_pmid vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=2.916e-15 psej=2.44e-07 pdej=3.24e-07
Nnrise_clock rise_b late_b rise_nmid vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=2.916e-15 psej=2.44e-07 pdej=3.24e-07
Nnrise_data rise_nmid strobe_in vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=1.836e-15 psej=3.24e-07 pdej=2.44e-07
Nnrise rise rise_b vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; drives its keeper and the select
Nprise rise rise_b vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nprise_keep_data rise_keep_pmid rise vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07
Nprise_keep_clock rise_b late_b rise_keep_pmid vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nnrise_keep_clock rise_b late rise_keep_nmid vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nnrise_keep_data rise_keep_nmid rise vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07
Nnsel_b sel_b strobe_sel vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npsel_b sel_b strobe_sel vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nnpick_rise pick sel_b rise vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; 2 fins into the 4-fin sample stage
Nppick_rise pick strobe_sel rise vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nnpick_in pick strobe_sel strobe_in vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nppick_in pick sel_b strobe_in vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07

* falling-edge sample, of the retimed strobe or strobe_in as strobe_sel picks
Npfall_data fall_pmid pick vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=3.672e-15 psej=6.48e-07 pdej=4.88e-07 ; 4 fins, fall_b drives the 4-fin frame stage
Npfall_clock fall_b late_b fall_pmid vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=5.832e-15 psej=4.88e-07 pdej=6.48e-07
Nnfall_clock fall_b late fall_nmid vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=5.832e-15 psej=4.88e-07 pdej=6.48e-07
Nnfall_data fall_nmid pick vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=3.672e-15 psej=6.48e-07 pdej=4.88e-07
Nnfall fall fall_b vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; drives its keeper alone
Npfall fall fall_b vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Npfall_keep_data fall_keep_pmid fall vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07
Npfall_keep_clock fall_b late fall_keep_pmid vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nnfall_keep_clock fall_b late_b fall_keep_nmid vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nnfall_keep_data fall_keep_nmid fall vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07

* frame, opened by clk itself
Npframe_data frame_pmid fall_b vdd vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=5.508e-15 psej=9.72e-07 pdej=7.32e-07 ; 6 fins for the rising edge, which the odd deser4 with its clock 39 ps early must pass before its clock rises (4 fins left 1 to 5 ps at ss_hot with doubled wire loads)
Npframe_clock strobe_out clk frame_pmid vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=8.748e-15 psej=7.32e-07 pdej=9.72e-07
Nnframe_clock strobe_out ckb frame_nmid vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=5.832e-15 psej=4.88e-07 pdej=6.48e-07
Nnframe_data frame_nmid fall_b vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=3.672e-15 psej=6.48e-07 pdej=4.88e-07
Nnframe_b frame_b strobe_out vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Npframe_b frame_b strobe_out vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; pmos 2 fins, frame_b also drives the frame_late latch
Npkeep_data keep_pmid frame_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07
Npkeep_clock strobe_out ckb keep_pmid vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nnkeep_clock strobe_out clk keep_nmid vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nnkeep_data keep_nmid frame_b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07

* load pulse, from the frame edge to the next rising edge
* load_b is a nand of strobe_out and frame_late_b, so the pulse starts one stage after the frame
* edge and ends one stage after frame_late; a nor of frame_b and frame_late gave the odd deser4
* a runt pulse at ss_hot with doubled wire loads
Xframe_late frame_b ck ckb frame_late_b frame_late vdd vss deser4_latch
Nnload1 load_b strobe_out load_nmid vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=4.374e-15 psej=3.66e-07 pdej=4.86e-07 ; 3 fins in series into the switches of four output latches
Nnload2 load_nmid frame_late_b vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=2.754e-15 psej=4.86e-07 pdej=3.66e-07
Npload1 load_b strobe_out vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Npload2 load_b frame_late_b vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nnload load load_b vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Npload load load_b vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07

* shift register, taken on the falling edge, half a cycle after the slicer decides
Xmaster0 d ck ckb master0 master0_b vdd vss deser4_latch
Xshift0 master0 ckb ck shift0 shift0_b vdd vss deser4_latch
Xmaster1 shift0 ck ckb master1 master1_b vdd vss deser4_latch
Xshift1 master1 ckb ck shift1 shift1_b vdd vss deser4_latch
Xmaster2 shift1 ck ckb master2 master2_b vdd vss deser4_latch
Xshift2 master2 ckb ck shift2 shift2_b vdd vss deser4_latch
Xmaster3 shift2 ck ckb master3 master3_b vdd vss deser4_latch
Xshift3 master3 ckb ck shift3 shift3_b vdd vss deser4_latch

* output register
Xout0 shift3 load load_b q0 vdd vss deser4_out_latch
Xout1 shift2 load load_b q1 vdd vss deser4_out_latch
Xout2 shift1 load load_b q2 vdd vss deser4_out_latch
Xout3 shift0 load load_b q3 vdd vss deser4_out_latch

Cwckb ckb vss {0.15f*cap_scale*wire_scale}
Cwck ck vss {0.15f*cap_scale*wire_scale}
Cwlate_b late_b vss {0.15f*cap_scale*wire_scale}
Cwlate late vss {0.15f*cap_scale*wire_scale}
Cwrise_pmid rise_pmid vss {0.15f*cap_scale*wire_scale}
Cwrise_nmid rise_nmid vss {0.15f*cap_scale*wire_scale}
Cwrise_keep_pmid rise_keep_pmid vss {0.15f*cap_scale*wire_scale}
Cwrise_keep_nmid rise_keep_nmid vss {0.15f*cap_scale*wire_scale}
Cwrise rise vss {0.15f*cap_scale*wire_scale}
Cwrise_b rise_b vss {0.15f*cap_scale*wire_scale}
Cwsel_b sel_b vss {0.15f*cap_scale*wire_scale}
Cwpick pick vss {0.15f*cap_scale*wire_scale}
Cwfall_pmid fall_pmid vss {0.15f*cap_scale*wire_scale}
Cwfall_nmid fall_nmid vss {0.15f*cap_scale*wire_scale}
Cwfall_b fall_b vss {0.15f*cap_scale*wire_scale}
Cwfall fall vss {0.15f*cap_scale*wire_scale}
Cwfall_keep_pmid fall_keep_pmid vss {0.15f*cap_scale*wire_scale}
Cwfall_keep_nmid fall_keep_nmid vss {0.15f*cap_scale*wire_scale}
Cwframe_pmid frame_pmid vss {0.15f*cap_scale*wire_scale}
Cwframe_nmid frame_nmid vss {0.15f*cap_scale*wire_scale}
Cwstrobe_out strobe_out vss {0.15f*cap_scale*wire_scale}
Cwframe_b frame_b vss {0.15f*cap_scale*wire_scale}
Cwkeep_pmid keep_pmid vss {0.15f*cap_scale*wire_scale}
Cwkeep_nmid keep_nmid vss {0.15f*cap_scale*wire_scale}
Cwframe_late frame_late vss {0.15f*cap_scale*wire_scale}
Cwframe_late_b frame_late_b vss {0.15f*cap_scale*wire_scale}
Cwload_nmid load_nmid vss {0.15f*cap_scale*wire_scale}
Cwload load vss {0.15f*cap_scale*wire_scale}
Cwload_b load_b vss {0.15f*cap_scale*wire_scale}
Cwmaster0 master0 vss {0.15f*cap_scale*wire_scale}
Cwmaster0_b master0_b vss {0.15f*cap_scale*wire_scale}
Cwshift0 shift0 vss {0.15f*cap_scale*wire_scale}
Cwshift0_b shift0_b vss {0.15f*cap_scale*wire_scale}
Cwmaster1 master1 vss {0.15f*cap_scale*wire_scale}
Cwmaster1_b master1_b vss {0.15f*cap_scale*wire_scale}
Cwshift1 shift1 vss {0.15f*cap_scale*wire_scale}
Cwshift1_b shift1_b vss {0.15f*cap_scale*wire_scale}
Cwmaster2 master2 vss {0.15f*cap_scale*wire_scale}
Cwmaster2_b master2_b vss {0.15f*cap_scale*wire_scale}
Cwshift2 shift2 vss {0.15f*cap_scale*wire_scale}
Cwshift2_b shift2_b vss {0.15f*cap_scale*wire_scale}
Cwmaster3 master3 vss {0.15f*cap_scale*wire_scale}
Cwmaster3_b master3_b vss {0.15f*cap_scale*wire_scale}
Cwshift3 shift3 vss {0.15f*cap_scale*wire_scale}
Cwshift3_b shift3_b vss {0.15f*cap_scale*wire_scale}
Cwq0 q0 vss {0.15f*cap_scale*wire_scale}
Cwq1 q1 vss {0.15f*cap_scale*wire_scale}
Cwq2 q2 vss {0.15f*cap_scale*wire_scale}
Cwq3 q3 vss {0.15f*cap_scale*wire_scale}
.ends

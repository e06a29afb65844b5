* slicer
.subckt slicer inp inn clk q qb vdd vss
+ dv_nclock_p=0 dv_nclock_n=0 dv_ndelay_p=0 dv_ndelay_n=0 dv_ntail_n=0 dv_ninput_n1a=0
+ dv_ninput_n1b=0 dv_ninput_n2a=0 dv_ninput_n2b=0 dv_nreset_n1=0 dv_nreset_n2=0 dv_ntail_p=0
+ dv_ninput_p1a=0 dv_ninput_p1b=0 dv_ninput_p2a=0 dv_ninput_p2b=0 dv_nreset_p1=0 dv_nreset_p2=0
+ dv_nfold1=0 dv_nfold2=0 dv_ninject1=0 dv_ninject2=0 dv_nlatch_p1=0 dv_nlatch_p2=0 dv_nlatch_n1=0
+ dv_nlatch_n2=0 dv_nlatch_reset1=0 dv_nlatch_reset2=0 dv_nbuffer_p1=0 dv_nbuffer_n1=0
+ dv_nbuffer_p2=0 dv_nbuffer_n2=0 dv_nset_p=0 dv_nset_pb=0 dv_nclear_n=0 dv_nclear_nb=0 dv_nkeep_p=0
+ dv_nkeep_n=0 dv_nkeep_pb=0 dv_nkeep_nb=0

* clock inverters
Nclock_p clkb clk vdd vdd pmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06 delvtrand={dv_nclock_p} ; drives the pmos tail, the resets and the fall kicks
Nclock_n clkb clk vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07 delvtrand={dv_nclock_n}
Ndelay_p clkd clkb vdd vdd pmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06 delvtrand={dv_ndelay_p} ; drives the rise kicks, so they load neither the clock pin nor clkb
Ndelay_n clkd clkb vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07 delvtrand={dv_ndelay_n}

* nmos preamplifier
* each input device is two parallel instances, each drawing its own offset as separate fingers would
Ntail_n tail_n clk vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07 delvtrand={dv_ntail_n}
Ninput_n1a fall1 inp tail_n vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 delvtrand={dv_ninput_n1a} ; 4 fins a side against 10 on the pmos pair and 14-fin folds: each pair carries half the flip near mid span at tt, ss_cold and ff_cold
Ninput_n1b fall1 inp tail_n vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 delvtrand={dv_ninput_n1b}
Ninput_n2a fall2 inn tail_n vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 delvtrand={dv_ninput_n2a}
Ninput_n2b fall2 inn tail_n vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 delvtrand={dv_ninput_n2b}
Nreset_n1 fall1 clk vdd vdd pmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=8.1e-07 pdej=8.1e-07 delvtrand={dv_nreset_n1} ; every precharged node within 10 mV of its rail 8 ps before the next edge at ss_hot
Nreset_n2 fall2 clk vdd vdd pmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=8.1e-07 pdej=8.1e-07 delvtrand={dv_nreset_n2}

* pmos preamplifier, inp high starves rise1
Ntail_p tail_p clkb vdd vdd pmos_lvt l=20n nfin=10 asej=1.458e-14 adej=1.458e-14 psej=1.62e-06 pdej=1.62e-06 delvtrand={dv_ntail_p}
Ninput_p1a rise1 inp tail_p vdd pmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=8.1e-07 pdej=8.1e-07 delvtrand={dv_ninput_p1a}
Ninput_p1b rise1 inp tail_p vdd pmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=8.1e-07 pdej=8.1e-07 delvtrand={dv_ninput_p1b}
Ninput_p2a rise2 inn tail_p vdd pmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=8.1e-07 pdej=8.1e-07 delvtrand={dv_ninput_p2a}
Ninput_p2b rise2 inn tail_p vdd pmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=8.1e-07 pdej=8.1e-07 delvtrand={dv_ninput_p2b}
Nreset_p1 rise1 clkb vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07 delvtrand={dv_nreset_p1}
Nreset_p2 rise2 clkb vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07 delvtrand={dv_nreset_p2}

* folds, the pmos preamplifier's gain onto the fall nodes
Nfold1 fall1 rise2 vss vss nmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06 delvtrand={dv_nfold1} ; conducts once rise2 has integrated, so its own offset is divided by that gain
Nfold2 fall2 rise1 vss vss nmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06 delvtrand={dv_nfold2}

* latch, each side released as its fall node drops
Ninject1 source1 fall1 vdd vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=5.508e-15 psej=9.72e-07 pdej=7.32e-07 delvtrand={dv_ninject1}
Ninject2 source2 fall2 vdd vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=5.508e-15 psej=9.72e-07 pdej=7.32e-07 delvtrand={dv_ninject2}
Nlatch_p1 out1 out2 source1 vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=7.29e-15 psej=6.1e-07 pdej=8.1e-07 delvtrand={dv_nlatch_p1}
Nlatch_p2 out2 out1 source2 vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=7.29e-15 psej=6.1e-07 pdej=8.1e-07 delvtrand={dv_nlatch_p2}
Nlatch_n1 out1 out2 vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07 delvtrand={dv_nlatch_n1} ; 3 fins regenerate 2 mV within 80 ps at ss_hot, 1 fin took 120 ps
Nlatch_n2 out2 out1 vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07 delvtrand={dv_nlatch_n2}
Nlatch_reset1 out1 clkb vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07 delvtrand={dv_nlatch_reset1}
Nlatch_reset2 out2 clkb vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07 delvtrand={dv_nlatch_reset2}

* sr latch
* out1 and out2 drive only inverters and off nmos gates, so their load does not follow the stored bit
Nbuffer_p1 out1b out1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 delvtrand={dv_nbuffer_p1}
Nbuffer_n1 out1b out1 vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07 delvtrand={dv_nbuffer_n1} ; low trip, out1b falls early in out1's rise
Nbuffer_p2 out2b out2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 delvtrand={dv_nbuffer_p2}
Nbuffer_n2 out2b out2 vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07 delvtrand={dv_nbuffer_n2}
Nset_p q out1b vdd vdd pmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=8.1e-07 pdej=8.1e-07 delvtrand={dv_nset_p} ; drives the deser4 input
Nset_pb qb out2b vdd vdd pmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=8.1e-07 pdej=8.1e-07 delvtrand={dv_nset_pb}
Nclear_n q out2 vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07 delvtrand={dv_nclear_n}
Nclear_nb qb out1 vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07 delvtrand={dv_nclear_nb}
Nkeep_p q qb vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 delvtrand={dv_nkeep_p}
Nkeep_n q qb vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 delvtrand={dv_nkeep_n}
Nkeep_pb qb q vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 delvtrand={dv_nkeep_pb}
Nkeep_nb qb q vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 delvtrand={dv_nkeep_nb}

* kicks
* when the clock rises, the fall nodes step down and the rise nodes up, part of the way to the
* injector and fold thresholds, so a mid-span input has less to integrate; a capacitor carries no
* threshold offset; at ff_hot the fall nodes still stop about 0.1 V above the injectors' turn-on
Ckick_fall1 fall1 clkb {0.5f*cap_scale}
Ckick_fall2 fall2 clkb {0.5f*cap_scale}
Ckick_rise1 rise1 clkd {1.8f*cap_scale}
Ckick_rise2 rise2 clkd {1.8f*cap_scale}

* wire loads
Cwclkb clkb vss {0.15f*cap_scale*wire_scale}
Cwclkd clkd vss {0.15f*cap_scale*wire_scale}
Cwtail_n tail_n vss {0.15f*cap_scale*wire_scale}
Cwtail_p tail_p vss {0.15f*cap_scale*wire_scale}
Cwfall1 fall1 vss {0.15f*cap_scale*wire_scale}
Cwfall2 fall2 vss {0.15f*cap_scale*wire_scale}
Cwrise1 rise1 vss {0.15f*cap_scale*wire_scale}
Cwrise2 rise2 vss {0.15f*cap_scale*wire_scale}
Cwsource1 source1 vss {0.15f*cap_scale*wire_scale}
Cwsource2 source2 vss {0.15f*cap_scale*wire_scale}
Cwout1 out1 vss {0.15f*cap_scale*wire_scale}
Cwout2 out2 vss {0.15f*cap_scale*wire_scale}
Cwout1b out1b vss {0.15f*cap_scale*wire_scale}
Cwout2b out2b vss {0.15f*cap_scale*wire_scale}
Cwq q vss {0.15f*cap_scale*wire_scale}
Cwqb qb vss {0.15f*cap_scale*wire_scale}
.ends

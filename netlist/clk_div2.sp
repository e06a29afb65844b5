* clk_div2
.subckt clk_div2 clk clkb q qb vdd vss

* master latch, open while clk is low
Nmpn feed clkb master vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; 2 fins for loop margin at 6.4 GHz at ss
Nmpp feed clk master vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nmin masterb master vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; 2 fins to drive the slave pass gate
Nmip masterb master vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nmkp1 mkeep_p masterb vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07
Nmkp2 master clkb mkeep_p vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nmkn2 master clk mkeep_n vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nmkn1 mkeep_n masterb vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07

* slave latch, open while clk is high
Nspn masterb clk state vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nspp masterb clkb state vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nsin stateb state vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07 ; 2 fins to drive the qb driver and the feedback
Nsip stateb state vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nskp1 skeep_p stateb vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07
Nskp2 state clk skeep_p vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nskn2 state clkb skeep_n vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nskn1 skeep_n stateb vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07

* feedback, feed follows state
Nfn feed stateb vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nfp feed stateb vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* output drivers
Nqn q state vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07 ; 4 fins for 5 fF of clock load
Nqp q state vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Nqbn qb stateb vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Nqbp qb stateb vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07

* wire
Cwmaster master vss {0.15f*cap_scale*wire_scale}
Cwmasterb masterb vss {0.15f*cap_scale*wire_scale}
Cwmkeep_p mkeep_p vss {0.15f*cap_scale*wire_scale}
Cwmkeep_n mkeep_n vss {0.15f*cap_scale*wire_scale}
Cwstate state vss {0.15f*cap_scale*wire_scale}
Cwstateb stateb vss {0.15f*cap_scale*wire_scale}
Cwskeep_p skeep_p vss {0.15f*cap_scale*wire_scale}
Cwskeep_n skeep_n vss {0.15f*cap_scale*wire_scale}
Cwfeed feed vss {0.15f*cap_scale*wire_scale}
Cwq q vss {0.15f*cap_scale*wire_scale}
Cwqb qb vss {0.15f*cap_scale*wire_scale}
.ends

* clk_div2
.subckt clk_div2 clk clkb q qb vdd vss

* master latch, open while clk is low
Nmpn feed clkb master vss nmos_lvt l=20n nfin=2 ; 2 fins for loop margin at 6.4 GHz at ss
Nmpp feed clk master vdd pmos_lvt l=20n nfin=2 ; 2 fins for loop margin at 6.4 GHz at ss
Nmin masterb master vss vss nmos_lvt l=20n nfin=2 ; 2 fins to drive the slave pass gate
Nmip masterb master vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins to drive the slave pass gate
Nmkp1 mkeep_p masterb vdd vdd pmos_lvt l=20n nfin=1
Nmkp2 master clkb mkeep_p vdd pmos_lvt l=20n nfin=1
Nmkn2 master clk mkeep_n vss nmos_lvt l=20n nfin=1
Nmkn1 mkeep_n masterb vss vss nmos_lvt l=20n nfin=1

* slave latch, open while clk is high
Nspn masterb clk state vss nmos_lvt l=20n nfin=2 ; 2 fins for loop margin at 6.4 GHz at ss
Nspp masterb clkb state vdd pmos_lvt l=20n nfin=2 ; 2 fins for loop margin at 6.4 GHz at ss
Nsin stateb state vss vss nmos_lvt l=20n nfin=2 ; 2 fins to drive the qb driver and the feedback
Nsip stateb state vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins to drive the qb driver and the feedback
Nskp1 skeep_p stateb vdd vdd pmos_lvt l=20n nfin=1
Nskp2 state clk skeep_p vdd pmos_lvt l=20n nfin=1
Nskn2 state clkb skeep_n vss nmos_lvt l=20n nfin=1
Nskn1 skeep_n stateb vss vss nmos_lvt l=20n nfin=1

* feedback, feed follows state
Nfn feed stateb vss vss nmos_lvt l=20n nfin=1
Nfp feed stateb vdd vdd pmos_lvt l=20n nfin=1

* output drivers
Nqn q state vss vss nmos_lvt l=20n nfin=4 ; 4 fins for 5 fF of clock load
Nqp q state vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins for 5 fF of clock load
Nqbn qb stateb vss vss nmos_lvt l=20n nfin=4 ; 4 fins for 5 fF of clock load
Nqbp qb stateb vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins for 5 fF of clock load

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

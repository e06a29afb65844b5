* slicer
.subckt slicer inp inn clk q qb vdd vss
+ dv_ntail=0 dv_nin1=0 dv_nin2=0 dv_nln1=0 dv_nln2=0 dv_nlp1=0 dv_nlp2=0
+ dv_nro1=0 dv_nro2=0 dv_nrx1=0 dv_nrx2=0
+ dv_nptail=0 dv_npin1=0 dv_npin2=0 dv_nprs1=0 dv_nprs2=0 dv_ninj1=0 dv_ninj2=0
+ dv_nckp=0 dv_nckn=0
+ dv_nbp1=0 dv_nbn1=0 dv_nbp2=0 dv_nbn2=0
+ dv_nsp1=0 dv_nsn1=0 dv_nsp2=0 dv_nsn2=0 dv_nkp1=0 dv_nkn1=0 dv_nkp2=0 dv_nkn2=0

* tail
Ntail tail clk vss vss nmos_lvt l=20n nfin=12 delvtrand={dv_ntail} ; sets the integration current

* nmos input pair
Nin1 x1 inp tail vss nmos_lvt l=20n nfin=8 delvtrand={dv_nin1} ; gain at high common mode, moderate kickback
Nin2 x2 inn tail vss nmos_lvt l=20n nfin=8 delvtrand={dv_nin2} ; matches nin1

* latch
Nln1 o1 o2 x1 vss nmos_lvt l=20n nfin=6 delvtrand={dv_nln1} ; regeneration speed
Nln2 o2 o1 x2 vss nmos_lvt l=20n nfin=6 delvtrand={dv_nln2} ; matches nln1
Nlp1 o1 o2 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dv_nlp1} ; regeneration speed
Nlp2 o2 o1 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dv_nlp2} ; matches nlp1

* reset
Nro1 o1 clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_nro1} ; precharge within half a cycle at ss
Nro2 o2 clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_nro2} ; precharge within half a cycle at ss
Nrx1 x1 clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nrx1}
Nrx2 x2 clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nrx2}

* clock inverter for the pmos preamplifier
Nckp clkb clk vdd vdd pmos_lvt l=20n nfin=6 delvtrand={dv_nckp} ; drives 16 fins
Nckn clkb clk vss vss nmos_lvt l=20n nfin=6 delvtrand={dv_nckn} ; fast fall starts the preamplifier

* pmos preamplifier for low common mode
Nptail tp clkb vdd vdd pmos_lvt l=20n nfin=12 delvtrand={dv_nptail} ; sets the integration current
Npin1 p1 inp tp vdd pmos_lvt l=20n nfin=8 delvtrand={dv_npin1} ; gain at low common mode
Npin2 p2 inn tp vdd pmos_lvt l=20n nfin=8 delvtrand={dv_npin2} ; matches npin1
Nprs1 p1 clkb vss vss nmos_lvt l=20n nfin=2 delvtrand={dv_nprs1} ; holds p1 low in reset
Nprs2 p2 clkb vss vss nmos_lvt l=20n nfin=2 delvtrand={dv_nprs2} ; holds p2 low in reset

* injection into the latch, crossed so that inp high pulls x1 down
Ninj1 x1 p2 vss vss nmos_lvt l=20n nfin=6 delvtrand={dv_ninj1} ; carries the decision at low common mode
Ninj2 x2 p1 vss vss nmos_lvt l=20n nfin=6 delvtrand={dv_ninj2} ; matches ninj1

* output inverters
* o1 and o2 drive only these inverters and off pmos gates, so their load does not follow the stored bit.
* a nand latch on o1 and o2 gave about 20 mV of hysteresis.
Nbp1 o1b o1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_nbp1} ; strong pmos trips early on a falling o1
Nbn1 o1b o1 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nbn1}
Nbp2 o2b o2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_nbp2} ; matches nbp1
Nbn2 o2b o2 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nbn2}

* sr latch with keeper
Nsp1 q o1 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dv_nsp1} ; drives the deser4 input
Nsn1 q o2b vss vss nmos_lvt l=20n nfin=3 delvtrand={dv_nsn1} ; drives the deser4 input
Nsp2 qb o2 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dv_nsp2} ; matches q side
Nsn2 qb o1b vss vss nmos_lvt l=20n nfin=3 delvtrand={dv_nsn2} ; matches q side
Nkp1 q qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nkp1}
Nkn1 q qb vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nkn1}
Nkp2 qb q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_nkp2}
Nkn2 qb q vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_nkn2}

* wire loads
Cwtail tail vss {0.15f*cap_scale*wire_scale}
Cwx1 x1 vss {0.15f*cap_scale*wire_scale}
Cwx2 x2 vss {0.15f*cap_scale*wire_scale}
Cwo1 o1 vss {0.15f*cap_scale*wire_scale}
Cwo2 o2 vss {0.15f*cap_scale*wire_scale}
Cwclkb clkb vss {0.15f*cap_scale*wire_scale}
Cwtp tp vss {0.15f*cap_scale*wire_scale}
Cwp1 p1 vss {0.15f*cap_scale*wire_scale}
Cwp2 p2 vss {0.15f*cap_scale*wire_scale}
Cwo1b o1b vss {0.15f*cap_scale*wire_scale}
Cwo2b o2b vss {0.15f*cap_scale*wire_scale}
Cwq q vss {0.15f*cap_scale*wire_scale}
Cwqb qb vss {0.15f*cap_scale*wire_scale}
.ends

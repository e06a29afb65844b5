* two-device slicer and a neighbour, continuation lines as netlist/slicer.sp has them
.subckt slicer inp inn clk q qb vdd vss
+ dv_nin1=0
+ dv_nin2=0 dv_ntail=0

* input pair
Nin1 x1 inp tail vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
+ delvtrand={dv_nin1} ; matched pair
Nin2 x2 inn tail vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06 delvtrand={dv_nin2}
Ntail tail clk vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06 delvtrand={dv_ntail}
Cwx1 x1 vss {0.15f*cap_scale*wire_scale}
.ends

.subckt slicer_spare a b vdd vss
Nspare a b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
.ends

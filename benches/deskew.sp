deskew code sweep, codes 63 down to 0 on a running clock
.param period=156.25p binary_phase=140p unit_phase=155p unit_slope=20p
.param high_phase={period/2}
.param edges_per_code=2
* a 2 ps maximum step moved every step by at most 0.02 ps and every delay by at most 0.29 ps against
* 1 ps at ss_hot, in half the cpu
.param tran_max_step=2p
.param edges={4+63*edges_per_code+14}
.csparam half={vdd/2}
.csparam period={period}
.csparam edges={edges}
.csparam edges_per_code={edges_per_code}
.csparam tran_max_step={tran_max_step}
.csparam stop_time={edges*period+600p}

Vsupply vdd 0 {vdd}

* 6.4 GHz source into clk_buf and one spine segment, as the lane drives rx_clk
Vclock clock 0 pulse(0 {vdd} {period-7.5p} 15p 15p {high_phase-15p} {period} {edges})
Rclock clock clock_in 200
Xspine clock_in spine vdd 0 clk_buf
Rspine spine in {128*res_scale}
Cspine_near spine 0 {32f*cap_scale*wire_scale}
Cspine_far in 0 {32f*cap_scale*wire_scale}

* three other bits on the far end, as the lane loads rx_clk
Nother_p other in vdd vdd pmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nother_n other in 0 0 nmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Cwother other 0 {0.15f*cap_scale*wire_scale}

* code, from 63 down, edges_per_code clock edges a code and two more for the first code under
* each value of c5..c3; at ss the line's delay still follows the edge before, so the last edge of a
* code is the one measured. Each bit changes once the measured edge has left its taps at ss_hot with
* doubled wire loads and before the next edge reaches them; unit7 sits first on the line and unit1
* last, so a unit's change comes unit_slope later for each unit further along. At the faster corners
* the next edge may be on the taps then, and the new code's edges before the measured one settle
* the line. c5 starts low and rises after the first edge: the spine's first pulse is 64 ps high at
* ss_hot with doubled wire loads, and at code 63 the line lost it
Vc0 c0_source 0 pwl(0 {vdd} {4*period+binary_phase-5p} {vdd} {4*period+binary_phase+5p} 0
+ {(4+1*edges_per_code)*period+binary_phase-5p} 0 {(4+1*edges_per_code)*period+binary_phase+5p} {vdd}
+ {(4+2*edges_per_code)*period+binary_phase-5p} {vdd} {(4+2*edges_per_code)*period+binary_phase+5p} 0
+ {(4+3*edges_per_code)*period+binary_phase-5p} 0 {(4+3*edges_per_code)*period+binary_phase+5p} {vdd}
+ {(4+4*edges_per_code)*period+binary_phase-5p} {vdd} {(4+4*edges_per_code)*period+binary_phase+5p} 0
+ {(4+5*edges_per_code)*period+binary_phase-5p} 0 {(4+5*edges_per_code)*period+binary_phase+5p} {vdd}
+ {(4+6*edges_per_code)*period+binary_phase-5p} {vdd} {(4+6*edges_per_code)*period+binary_phase+5p} 0
+ {(4+7*edges_per_code)*period+binary_phase-5p} 0 {(4+7*edges_per_code)*period+binary_phase+5p} {vdd}
+ {(4+8*edges_per_code+2)*period+binary_phase-5p} {vdd} {(4+8*edges_per_code+2)*period+binary_phase+5p} 0
+ {(4+9*edges_per_code+2)*period+binary_phase-5p} 0 {(4+9*edges_per_code+2)*period+binary_phase+5p} {vdd}
+ {(4+10*edges_per_code+2)*period+binary_phase-5p} {vdd} {(4+10*edges_per_code+2)*period+binary_phase+5p} 0
+ {(4+11*edges_per_code+2)*period+binary_phase-5p} 0 {(4+11*edges_per_code+2)*period+binary_phase+5p} {vdd}
+ {(4+12*edges_per_code+2)*period+binary_phase-5p} {vdd} {(4+12*edges_per_code+2)*period+binary_phase+5p} 0
+ {(4+13*edges_per_code+2)*period+binary_phase-5p} 0 {(4+13*edges_per_code+2)*period+binary_phase+5p} {vdd}
+ {(4+14*edges_per_code+2)*period+binary_phase-5p} {vdd} {(4+14*edges_per_code+2)*period+binary_phase+5p} 0
+ {(4+15*edges_per_code+2)*period+binary_phase-5p} 0 {(4+15*edges_per_code+2)*period+binary_phase+5p} {vdd}
+ {(4+16*edges_per_code+4)*period+binary_phase-5p} {vdd} {(4+16*edges_per_code+4)*period+binary_phase+5p} 0
+ {(4+17*edges_per_code+4)*period+binary_phase-5p} 0 {(4+17*edges_per_code+4)*period+binary_phase+5p} {vdd}
+ {(4+18*edges_per_code+4)*period+binary_phase-5p} {vdd} {(4+18*edges_per_code+4)*period+binary_phase+5p} 0
+ {(4+19*edges_per_code+4)*period+binary_phase-5p} 0 {(4+19*edges_per_code+4)*period+binary_phase+5p} {vdd}
+ {(4+20*edges_per_code+4)*period+binary_phase-5p} {vdd} {(4+20*edges_per_code+4)*period+binary_phase+5p} 0
+ {(4+21*edges_per_code+4)*period+binary_phase-5p} 0 {(4+21*edges_per_code+4)*period+binary_phase+5p} {vdd}
+ {(4+22*edges_per_code+4)*period+binary_phase-5p} {vdd} {(4+22*edges_per_code+4)*period+binary_phase+5p} 0
+ {(4+23*edges_per_code+4)*period+binary_phase-5p} 0 {(4+23*edges_per_code+4)*period+binary_phase+5p} {vdd}
+ {(4+24*edges_per_code+6)*period+binary_phase-5p} {vdd} {(4+24*edges_per_code+6)*period+binary_phase+5p} 0
+ {(4+25*edges_per_code+6)*period+binary_phase-5p} 0 {(4+25*edges_per_code+6)*period+binary_phase+5p} {vdd}
+ {(4+26*edges_per_code+6)*period+binary_phase-5p} {vdd} {(4+26*edges_per_code+6)*period+binary_phase+5p} 0
+ {(4+27*edges_per_code+6)*period+binary_phase-5p} 0 {(4+27*edges_per_code+6)*period+binary_phase+5p} {vdd}
+ {(4+28*edges_per_code+6)*period+binary_phase-5p} {vdd} {(4+28*edges_per_code+6)*period+binary_phase+5p} 0
+ {(4+29*edges_per_code+6)*period+binary_phase-5p} 0 {(4+29*edges_per_code+6)*period+binary_phase+5p} {vdd}
+ {(4+30*edges_per_code+6)*period+binary_phase-5p} {vdd} {(4+30*edges_per_code+6)*period+binary_phase+5p} 0
+ {(4+31*edges_per_code+6)*period+binary_phase-5p} 0 {(4+31*edges_per_code+6)*period+binary_phase+5p} {vdd}
+ {(4+32*edges_per_code+8)*period+binary_phase-5p} {vdd} {(4+32*edges_per_code+8)*period+binary_phase+5p} 0
+ {(4+33*edges_per_code+8)*period+binary_phase-5p} 0 {(4+33*edges_per_code+8)*period+binary_phase+5p} {vdd}
+ {(4+34*edges_per_code+8)*period+binary_phase-5p} {vdd} {(4+34*edges_per_code+8)*period+binary_phase+5p} 0
+ {(4+35*edges_per_code+8)*period+binary_phase-5p} 0 {(4+35*edges_per_code+8)*period+binary_phase+5p} {vdd}
+ {(4+36*edges_per_code+8)*period+binary_phase-5p} {vdd} {(4+36*edges_per_code+8)*period+binary_phase+5p} 0
+ {(4+37*edges_per_code+8)*period+binary_phase-5p} 0 {(4+37*edges_per_code+8)*period+binary_phase+5p} {vdd}
+ {(4+38*edges_per_code+8)*period+binary_phase-5p} {vdd} {(4+38*edges_per_code+8)*period+binary_phase+5p} 0
+ {(4+39*edges_per_code+8)*period+binary_phase-5p} 0 {(4+39*edges_per_code+8)*period+binary_phase+5p} {vdd}
+ {(4+40*edges_per_code+10)*period+binary_phase-5p} {vdd} {(4+40*edges_per_code+10)*period+binary_phase+5p} 0
+ {(4+41*edges_per_code+10)*period+binary_phase-5p} 0 {(4+41*edges_per_code+10)*period+binary_phase+5p} {vdd}
+ {(4+42*edges_per_code+10)*period+binary_phase-5p} {vdd} {(4+42*edges_per_code+10)*period+binary_phase+5p} 0
+ {(4+43*edges_per_code+10)*period+binary_phase-5p} 0 {(4+43*edges_per_code+10)*period+binary_phase+5p} {vdd}
+ {(4+44*edges_per_code+10)*period+binary_phase-5p} {vdd} {(4+44*edges_per_code+10)*period+binary_phase+5p} 0
+ {(4+45*edges_per_code+10)*period+binary_phase-5p} 0 {(4+45*edges_per_code+10)*period+binary_phase+5p} {vdd}
+ {(4+46*edges_per_code+10)*period+binary_phase-5p} {vdd} {(4+46*edges_per_code+10)*period+binary_phase+5p} 0
+ {(4+47*edges_per_code+10)*period+binary_phase-5p} 0 {(4+47*edges_per_code+10)*period+binary_phase+5p} {vdd}
+ {(4+48*edges_per_code+12)*period+binary_phase-5p} {vdd} {(4+48*edges_per_code+12)*period+binary_phase+5p} 0
+ {(4+49*edges_per_code+12)*period+binary_phase-5p} 0 {(4+49*edges_per_code+12)*period+binary_phase+5p} {vdd}
+ {(4+50*edges_per_code+12)*period+binary_phase-5p} {vdd} {(4+50*edges_per_code+12)*period+binary_phase+5p} 0
+ {(4+51*edges_per_code+12)*period+binary_phase-5p} 0 {(4+51*edges_per_code+12)*period+binary_phase+5p} {vdd}
+ {(4+52*edges_per_code+12)*period+binary_phase-5p} {vdd} {(4+52*edges_per_code+12)*period+binary_phase+5p} 0
+ {(4+53*edges_per_code+12)*period+binary_phase-5p} 0 {(4+53*edges_per_code+12)*period+binary_phase+5p} {vdd}
+ {(4+54*edges_per_code+12)*period+binary_phase-5p} {vdd} {(4+54*edges_per_code+12)*period+binary_phase+5p} 0
+ {(4+55*edges_per_code+12)*period+binary_phase-5p} 0 {(4+55*edges_per_code+12)*period+binary_phase+5p} {vdd}
+ {(4+56*edges_per_code+14)*period+binary_phase-5p} {vdd} {(4+56*edges_per_code+14)*period+binary_phase+5p} 0
+ {(4+57*edges_per_code+14)*period+binary_phase-5p} 0 {(4+57*edges_per_code+14)*period+binary_phase+5p} {vdd}
+ {(4+58*edges_per_code+14)*period+binary_phase-5p} {vdd} {(4+58*edges_per_code+14)*period+binary_phase+5p} 0
+ {(4+59*edges_per_code+14)*period+binary_phase-5p} 0 {(4+59*edges_per_code+14)*period+binary_phase+5p} {vdd}
+ {(4+60*edges_per_code+14)*period+binary_phase-5p} {vdd} {(4+60*edges_per_code+14)*period+binary_phase+5p} 0
+ {(4+61*edges_per_code+14)*period+binary_phase-5p} 0 {(4+61*edges_per_code+14)*period+binary_phase+5p} {vdd}
+ {(4+62*edges_per_code+14)*period+binary_phase-5p} {vdd} {(4+62*edges_per_code+14)*period+binary_phase+5p} 0)
Rc0 c0_source c0 200
Vc1 c1_source 0 pwl(0 {vdd} {(4+1*edges_per_code)*period+binary_phase-5p} {vdd}
+ {(4+1*edges_per_code)*period+binary_phase+5p} 0 {(4+3*edges_per_code)*period+binary_phase-5p} 0
+ {(4+3*edges_per_code)*period+binary_phase+5p} {vdd} {(4+5*edges_per_code)*period+binary_phase-5p} {vdd}
+ {(4+5*edges_per_code)*period+binary_phase+5p} 0 {(4+7*edges_per_code)*period+binary_phase-5p} 0
+ {(4+7*edges_per_code)*period+binary_phase+5p} {vdd} {(4+9*edges_per_code+2)*period+binary_phase-5p} {vdd}
+ {(4+9*edges_per_code+2)*period+binary_phase+5p} 0 {(4+11*edges_per_code+2)*period+binary_phase-5p} 0
+ {(4+11*edges_per_code+2)*period+binary_phase+5p} {vdd}
+ {(4+13*edges_per_code+2)*period+binary_phase-5p} {vdd} {(4+13*edges_per_code+2)*period+binary_phase+5p} 0
+ {(4+15*edges_per_code+2)*period+binary_phase-5p} 0 {(4+15*edges_per_code+2)*period+binary_phase+5p} {vdd}
+ {(4+17*edges_per_code+4)*period+binary_phase-5p} {vdd} {(4+17*edges_per_code+4)*period+binary_phase+5p} 0
+ {(4+19*edges_per_code+4)*period+binary_phase-5p} 0 {(4+19*edges_per_code+4)*period+binary_phase+5p} {vdd}
+ {(4+21*edges_per_code+4)*period+binary_phase-5p} {vdd} {(4+21*edges_per_code+4)*period+binary_phase+5p} 0
+ {(4+23*edges_per_code+4)*period+binary_phase-5p} 0 {(4+23*edges_per_code+4)*period+binary_phase+5p} {vdd}
+ {(4+25*edges_per_code+6)*period+binary_phase-5p} {vdd} {(4+25*edges_per_code+6)*period+binary_phase+5p} 0
+ {(4+27*edges_per_code+6)*period+binary_phase-5p} 0 {(4+27*edges_per_code+6)*period+binary_phase+5p} {vdd}
+ {(4+29*edges_per_code+6)*period+binary_phase-5p} {vdd} {(4+29*edges_per_code+6)*period+binary_phase+5p} 0
+ {(4+31*edges_per_code+6)*period+binary_phase-5p} 0 {(4+31*edges_per_code+6)*period+binary_phase+5p} {vdd}
+ {(4+33*edges_per_code+8)*period+binary_phase-5p} {vdd} {(4+33*edges_per_code+8)*period+binary_phase+5p} 0
+ {(4+35*edges_per_code+8)*period+binary_phase-5p} 0 {(4+35*edges_per_code+8)*period+binary_phase+5p} {vdd}
+ {(4+37*edges_per_code+8)*period+binary_phase-5p} {vdd} {(4+37*edges_per_code+8)*period+binary_phase+5p} 0
+ {(4+39*edges_per_code+8)*period+binary_phase-5p} 0 {(4+39*edges_per_code+8)*period+binary_phase+5p} {vdd}
+ {(4+41*edges_per_code+10)*period+binary_phase-5p} {vdd} {(4+41*edges_per_code+10)*period+binary_phase+5p} 0
+ {(4+43*edges_per_code+10)*period+binary_phase-5p} 0 {(4+43*edges_per_code+10)*period+binary_phase+5p} {vdd}
+ {(4+45*edges_per_code+10)*period+binary_phase-5p} {vdd} {(4+45*edges_per_code+10)*period+binary_phase+5p} 0
+ {(4+47*edges_per_code+10)*period+binary_phase-5p} 0 {(4+47*edges_per_code+10)*period+binary_phase+5p} {vdd}
+ {(4+49*edges_per_code+12)*period+binary_phase-5p} {vdd} {(4+49*edges_per_code+12)*period+binary_phase+5p} 0
+ {(4+51*edges_per_code+12)*period+binary_phase-5p} 0 {(4+51*edges_per_code+12)*period+binary_phase+5p} {vdd}
+ {(4+53*edges_per_code+12)*period+binary_phase-5p} {vdd} {(4+53*edges_per_code+12)*period+binary_phase+5p} 0
+ {(4+55*edges_per_code+12)*period+binary_phase-5p} 0 {(4+55*edges_per_code+12)*period+binary_phase+5p} {vdd}
+ {(4+57*edges_per_code+14)*period+binary_phase-5p} {vdd} {(4+57*edges_per_code+14)*period+binary_phase+5p} 0
+ {(4+59*edges_per_code+14)*period+binary_phase-5p} 0 {(4+59*edges_per_code+14)*period+binary_phase+5p} {vdd}
+ {(4+61*edges_per_code+14)*period+binary_phase-5p} {vdd} {(4+61*edges_per_code+14)*period+binary_phase+5p} 0)
Rc1 c1_source c1 200
Vc2 c2_source 0 pwl(0 {vdd} {(4+3*edges_per_code)*period+binary_phase-5p} {vdd}
+ {(4+3*edges_per_code)*period+binary_phase+5p} 0 {(4+7*edges_per_code)*period+binary_phase-5p} 0
+ {(4+7*edges_per_code)*period+binary_phase+5p} {vdd} {(4+11*edges_per_code+2)*period+binary_phase-5p} {vdd}
+ {(4+11*edges_per_code+2)*period+binary_phase+5p} 0 {(4+15*edges_per_code+2)*period+binary_phase-5p} 0
+ {(4+15*edges_per_code+2)*period+binary_phase+5p} {vdd}
+ {(4+19*edges_per_code+4)*period+binary_phase-5p} {vdd} {(4+19*edges_per_code+4)*period+binary_phase+5p} 0
+ {(4+23*edges_per_code+4)*period+binary_phase-5p} 0 {(4+23*edges_per_code+4)*period+binary_phase+5p} {vdd}
+ {(4+27*edges_per_code+6)*period+binary_phase-5p} {vdd} {(4+27*edges_per_code+6)*period+binary_phase+5p} 0
+ {(4+31*edges_per_code+6)*period+binary_phase-5p} 0 {(4+31*edges_per_code+6)*period+binary_phase+5p} {vdd}
+ {(4+35*edges_per_code+8)*period+binary_phase-5p} {vdd} {(4+35*edges_per_code+8)*period+binary_phase+5p} 0
+ {(4+39*edges_per_code+8)*period+binary_phase-5p} 0 {(4+39*edges_per_code+8)*period+binary_phase+5p} {vdd}
+ {(4+43*edges_per_code+10)*period+binary_phase-5p} {vdd} {(4+43*edges_per_code+10)*period+binary_phase+5p} 0
+ {(4+47*edges_per_code+10)*period+binary_phase-5p} 0 {(4+47*edges_per_code+10)*period+binary_phase+5p} {vdd}
+ {(4+51*edges_per_code+12)*period+binary_phase-5p} {vdd} {(4+51*edges_per_code+12)*period+binary_phase+5p} 0
+ {(4+55*edges_per_code+12)*period+binary_phase-5p} 0 {(4+55*edges_per_code+12)*period+binary_phase+5p} {vdd}
+ {(4+59*edges_per_code+14)*period+binary_phase-5p} {vdd} {(4+59*edges_per_code+14)*period+binary_phase+5p} 0)
Rc2 c2_source c2 200
Vc3 c3_source 0 pwl(0 {vdd} {(4+7*edges_per_code)*period+unit_phase-5p} {vdd}
+ {(4+7*edges_per_code)*period+unit_phase+5p} 0
+ {(4+15*edges_per_code+2)*period+unit_phase+1*unit_slope-5p} 0
+ {(4+15*edges_per_code+2)*period+unit_phase+1*unit_slope+5p} {vdd}
+ {(4+23*edges_per_code+4)*period+unit_phase+2*unit_slope-5p} {vdd}
+ {(4+23*edges_per_code+4)*period+unit_phase+2*unit_slope+5p} 0
+ {(4+31*edges_per_code+6)*period+unit_phase+3*unit_slope-5p} 0
+ {(4+31*edges_per_code+6)*period+unit_phase+3*unit_slope+5p} {vdd}
+ {(4+39*edges_per_code+8)*period+unit_phase+4*unit_slope-5p} {vdd}
+ {(4+39*edges_per_code+8)*period+unit_phase+4*unit_slope+5p} 0
+ {(4+47*edges_per_code+10)*period+unit_phase+5*unit_slope-5p} 0
+ {(4+47*edges_per_code+10)*period+unit_phase+5*unit_slope+5p} {vdd}
+ {(4+55*edges_per_code+12)*period+unit_phase+6*unit_slope-5p} {vdd}
+ {(4+55*edges_per_code+12)*period+unit_phase+6*unit_slope+5p} 0)
Rc3 c3_source c3 200
Vc4 c4_source 0 pwl(0 {vdd} {(4+15*edges_per_code+2)*period+unit_phase+1*unit_slope-5p} {vdd}
+ {(4+15*edges_per_code+2)*period+unit_phase+1*unit_slope+5p} 0
+ {(4+31*edges_per_code+6)*period+unit_phase+3*unit_slope-5p} 0
+ {(4+31*edges_per_code+6)*period+unit_phase+3*unit_slope+5p} {vdd}
+ {(4+47*edges_per_code+10)*period+unit_phase+5*unit_slope-5p} {vdd}
+ {(4+47*edges_per_code+10)*period+unit_phase+5*unit_slope+5p} 0)
Rc4 c4_source c4 200
Vc5 c5_source 0 pwl(0 0 {period+unit_phase+3*unit_slope-5p} 0 {period+unit_phase+3*unit_slope+5p} {vdd}
+ {(4+31*edges_per_code+6)*period+unit_phase+3*unit_slope-5p} {vdd}
+ {(4+31*edges_per_code+6)*period+unit_phase+3*unit_slope+5p} 0)
Rc5 c5_source c5 200

Xdeskew in c0 c1 c2 c3 c4 c5 out vdd 0 deskew

* the slicer and the deser4 that the line clocks in the lane, the slicer deciding a steady 50 mV;
* the deser4's clock inverter and the two frame stage devices that clk gates, as they sit with
* strobe_out low, stand in for its 162 devices, which would nearly double the run; at ss_hot
* they give the cell's delays within 0.01 ps
Vinp inp_source 0 {vdd/2+50m}
Rinp inp_source inp 200
Vinn inn_source 0 {vdd/2}
Rinn inn_source inn 200
Xslicer inp inn out decision decision_b vdd 0 slicer
Cwdecision decision 0 {0.15f*cap_scale*wire_scale}
Ndeser_clock_n deser_ckb out 0 0 nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Ndeser_clock_p deser_ckb out vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Ndeser_frame_clock deser_frame out 0 vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Ndeser_keep_clock deser_frame out 0 0 nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cwdeser_ckb deser_ckb 0 {0.15f*cap_scale*wire_scale}
Cwdeser_frame deser_frame 0 {0.15f*cap_scale*wire_scale}

.options klu
.control
let threshold = half
set threshold = $&threshold
save in out
tran 1p $&stop_time 0 $&tran_max_step

* output edges pair with the input's by count; a lost or extra one shows in their spacing,
* or as an edge after the last
let t_out = vector(edges)
let k = 0
dowhile k < edges
  let n = k + 1
  let at = 0
  meas tran at when v(out)=$threshold rise=$&n
  let t_out[k] = at
  let k = k + 1
end
let final = 0
meas tran final when v(out)=$threshold rise=last
let spacing = (t_out[1, edges - 1] - t_out[0, edges - 2]) / period

if (vecmin(spacing) > 0.5) & (vecmax(spacing) < 1.5) & (final = t_out[edges - 1])
  let measured = vector(64)
  let j = 0
  dowhile j < 64
    let measured[j] = 4 + edges_per_code * j + 2 * floor(j / 8)
    let j = j + 1
  end
  let delay_ps = vector(64)
  let j = 0
  dowhile j < 64
    let n = measured[j]
    let delay = 0
    meas tran delay trig v(in) val=$threshold rise=$&n targ v(out) val=$threshold rise=$&n
    let delay_ps[63 - j] = delay * 1e12
    let j = j + 1
  end
  set sweep = $curplot
  set curplot = new
  let code = vector(64)
  let delay = {$sweep}.delay_ps
  setscale code
  let step = delay[1, 63] - delay[0, 62]
  let max_step = vecmax(step)
  let min_step = vecmin(step)
  let range = delay[63] - delay[0]
  let delay_code0 = delay[0]
  echo "max_step_ps = $&max_step"
  echo "min_step_ps = $&min_step"
  echo "range_ps = $&range"
  echo "delay_code0_ps = $&delay_code0"
  wrdata deskew_table.txt delay
else
  echo "deskew sweep: the output's edges do not pair with the input's, no figures"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

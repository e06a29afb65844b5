slicer resolution over the reference span, reference from ref_dac

.param dv=0.02

* supply
vdd vdd 0 {vdd}

* reference code, set by the loop below
vc0 c0_src 0 0
rc0 c0_src c0 200
vc1 c1_src 0 0
rc1 c1_src c1 200
vc2 c2_src 0 0
rc2 c2_src c2 200
vc3 c3_src 0 0
rc3 c3_src c3 200
vc4 c4_src 0 0
rc4 c4_src c4 200
vc5 c5_src 0 0
rc5 c5_src c5 200
vc6 c6_src 0 0
rc6 c6_src c6 200
xdac c0 c1 c2 c3 c4 c5 c6 ref vdd 0 ref_dac

* 6.4 GHz clock, first rising edge at 50 ps
vck ck 0 PULSE(0 {vdd} 50p 15p 15p 63.125p 156.25p)
rck ck clk 200

* data at the reference's own level, set by the loop, stepping -20 +20 -20 mV between edges
vlevel level 0 {0.5*vdd}
vstep data level PWL(0 {-dv} 166.25p {-dv} 181.25p {dv} 322.5p {dv} 337.5p {-dv})
rdata data inp 200

xslicer inp ref clk q qb vdd 0 slicer

* deser4 data input on q
Nloadp dq q vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Nloadn dq q 0 0 nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07

* wire loads
Cwc0 c0 0 {0.15f*cap_scale*wire_scale}
Cwc1 c1 0 {0.15f*cap_scale*wire_scale}
Cwc2 c2 0 {0.15f*cap_scale*wire_scale}
Cwc3 c3 0 {0.15f*cap_scale*wire_scale}
Cwc4 c4 0 {0.15f*cap_scale*wire_scale}
Cwc5 c5 0 {0.15f*cap_scale*wire_scale}
Cwc6 c6 0 {0.15f*cap_scale*wire_scale}
Cwclk clk 0 {0.15f*cap_scale*wire_scale}
Cwinp inp 0 {0.15f*cap_scale*wire_scale}
Cwq q 0 {0.15f*cap_scale*wire_scale}
Cwqb qb 0 {0.15f*cap_scale*wire_scale}
Cwdq dq 0 {0.15f*cap_scale*wire_scale}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot new
set store = $curplot
op
set point = $curplot
setplot $store
let vsup = {$point}.v(vdd)
destroy $point

* each code from its own operating point, so the dac has settled; the data source then sits at
* the dac's level, and the decisions come at the second (+20 mV) and third (-20 mV) rising edges
foreach code 0 16 32 48 64 80 96 112 127
  let k = $code
  alter vc0 = vsup * (k % 2)
  alter vc1 = vsup * (floor(k / 2) % 2)
  alter vc2 = vsup * (floor(k / 4) % 2)
  alter vc3 = vsup * (floor(k / 8) % 2)
  alter vc4 = vsup * (floor(k / 16) % 2)
  alter vc5 = vsup * (floor(k / 32) % 2)
  alter vc6 = vsup * (floor(k / 64) % 2)
  op
  set point = $curplot
  let level = v(ref)
  alter vlevel = level
  echo "slicer code $code level $&level"
  destroy $point
  * against a 0.25 ps step every decision moved by 0.06 ps or less at tt and ss_hot, in a third of the cpu
  tran 1p 520p
  wrdata slicer_code_{$code}.txt v(clk) v(q) v(ref) v(inp)
  set point = $curplot
  setplot $store
  destroy $point
end
.endc
.end

deser4 framing over a full clock period of strobe phase, driven by transistor slicers
.param period=156.25p skew=40p swing=0.1 ; odd skew past the 39 ps that the deskew codes allow
.csparam period={period}
.csparam vhalf={vdd/2}
.csparam stop_time=5906.25p

* clock into a slicer and a deser4, as the deskew line's output stage drives them
.subckt framing_clock in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Nn1 mid in vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Np2 out mid vdd vdd pmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06
Nn2 out mid vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06
Cwmid mid vss {0.15f*cap_scale*wire_scale}
Cwout out vss {0.15f*cap_scale*wire_scale}
.ends

.subckt framing_driver in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Nn1 mid in vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Nn2 out mid vss vss nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Cwmid mid vss {0.15f*cap_scale*wire_scale}
Cwout out vss {0.15f*cap_scale*wire_scale}
.ends

.subckt framing_load in vdd vss
Np1 out in vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nn1 out in vss vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Cwire in vss {1f*cap_scale*wire_scale}
Cwout out vss {0.15f*cap_scale*wire_scale}
.ends

Vdd vdd 0 {vdd}

* clocks, the odd ones in the complement phase, one early and one late by skew
Vclk_even clk_even_src 0 sin({vdd/2} {vdd/2} {1/period} 0 0 {-360*7.5p/period})
Vclk_early clk_early_src 0 sin({vdd/2} {vdd/2} {1/period} 0 0 {-360*(period/2-skew+7.5p)/period})
Vclk_late clk_late_src 0 sin({vdd/2} {vdd/2} {1/period} 0 0 {-360*(period/2+skew+7.5p)/period})
Rclk_even clk_even_src clk_even_in 200
Rclk_early clk_early_src clk_early_in 200
Rclk_late clk_late_src clk_late_in 200
Xclk_even clk_even_in clk_even vdd 0 framing_clock
Xclk_early clk_early_in clk_early vdd 0 framing_clock
Xclk_late clk_late_in clk_late vdd 0 framing_clock

* divider output, a period of four clock periods and an eighth, so each of eight frames meets
* the even clock 19.5312 ps later than the one before and together they cover a clock period
Vstrobe strobe_src 0 pulse(0 {vdd} 600p 15p 15p 307.266p 644.531p)
Rstrobe strobe_src strobe_in 200
Xstrobe strobe_in strobe vdd 0 framing_driver

* strobe_sel by the rule for each frame's phase: the rising edge retimes only when the strobe edge
* lies 46.5 to 124.6 ps after it; it changes 160 ps into the frame before, while the strobe stays high
Veven_sel even_sel 0 pwl(0 {vdd} 2686.09p {vdd} 2701.09p 0 5264.22p 0 5279.22p {vdd})

* slicer inputs, bit n sampled on rising edge n of the slicer's own clock: PRBS7 from its twelfth
* bit, where no frame's four bits recur one or two bits over, and its complement on the odd side
Vdata_even data_even_src 0 pwl(0p {vdd/2-swing} 246.875p {vdd/2-swing} 261.875p {vdd/2+swing} 403.125p {vdd/2+swing} 418.125p {vdd/2-swing} 1184.38p {vdd/2-swing} 1199.38p {vdd/2+swing}
+ 1496.88p {vdd/2+swing} 1511.88p {vdd/2-swing} 2121.88p {vdd/2-swing} 2136.88p {vdd/2+swing} 2278.12p {vdd/2+swing} 2293.12p {vdd/2-swing} 2434.38p {vdd/2-swing}
+ 2449.38p {vdd/2+swing} 2590.62p {vdd/2+swing} 2605.62p {vdd/2-swing} 3059.38p {vdd/2-swing} 3074.38p {vdd/2+swing} 3684.38p {vdd/2+swing} 3699.38p {vdd/2-swing}
+ 3996.88p {vdd/2-swing} 4011.88p {vdd/2+swing} 4153.12p {vdd/2+swing} 4168.12p {vdd/2-swing} 4621.88p {vdd/2-swing} 4636.88p {vdd/2+swing} 4778.12p {vdd/2+swing}
+ 4793.12p {vdd/2-swing} 4934.38p {vdd/2-swing} 4949.38p {vdd/2+swing} 5246.88p {vdd/2+swing} 5261.88p {vdd/2-swing} 5559.38p {vdd/2-swing} 5574.38p {vdd/2+swing}
+ 6028.12p {vdd/2+swing} 6043.12p {vdd/2-swing}) td=0
Vdata_early data_early_src 0 pwl(0p {vdd/2+swing} 246.875p {vdd/2+swing} 261.875p {vdd/2-swing} 403.125p {vdd/2-swing} 418.125p {vdd/2+swing} 1184.38p {vdd/2+swing} 1199.38p {vdd/2-swing}
+ 1496.88p {vdd/2-swing} 1511.88p {vdd/2+swing} 2121.88p {vdd/2+swing} 2136.88p {vdd/2-swing} 2278.12p {vdd/2-swing} 2293.12p {vdd/2+swing} 2434.38p {vdd/2+swing}
+ 2449.38p {vdd/2-swing} 2590.62p {vdd/2-swing} 2605.62p {vdd/2+swing} 3059.38p {vdd/2+swing} 3074.38p {vdd/2-swing} 3684.38p {vdd/2-swing} 3699.38p {vdd/2+swing}
+ 3996.88p {vdd/2+swing} 4011.88p {vdd/2-swing} 4153.12p {vdd/2-swing} 4168.12p {vdd/2+swing} 4621.88p {vdd/2+swing} 4636.88p {vdd/2-swing} 4778.12p {vdd/2-swing}
+ 4793.12p {vdd/2+swing} 4934.38p {vdd/2+swing} 4949.38p {vdd/2-swing} 5246.88p {vdd/2-swing} 5261.88p {vdd/2+swing} 5559.38p {vdd/2+swing} 5574.38p {vdd/2-swing}
+ 6028.12p {vdd/2-swing} 6043.12p {vdd/2+swing}) td={period/2-skew}
Vdata_late data_late_src 0 pwl(0p {vdd/2+swing} 246.875p {vdd/2+swing} 261.875p {vdd/2-swing} 403.125p {vdd/2-swing} 418.125p {vdd/2+swing} 1184.38p {vdd/2+swing} 1199.38p {vdd/2-swing}
+ 1496.88p {vdd/2-swing} 1511.88p {vdd/2+swing} 2121.88p {vdd/2+swing} 2136.88p {vdd/2-swing} 2278.12p {vdd/2-swing} 2293.12p {vdd/2+swing} 2434.38p {vdd/2+swing}
+ 2449.38p {vdd/2-swing} 2590.62p {vdd/2-swing} 2605.62p {vdd/2+swing} 3059.38p {vdd/2+swing} 3074.38p {vdd/2-swing} 3684.38p {vdd/2-swing} 3699.38p {vdd/2+swing}
+ 3996.88p {vdd/2+swing} 4011.88p {vdd/2-swing} 4153.12p {vdd/2-swing} 4168.12p {vdd/2+swing} 4621.88p {vdd/2+swing} 4636.88p {vdd/2-swing} 4778.12p {vdd/2-swing}
+ 4793.12p {vdd/2+swing} 4934.38p {vdd/2+swing} 4949.38p {vdd/2-swing} 5246.88p {vdd/2-swing} 5261.88p {vdd/2+swing} 5559.38p {vdd/2+swing} 5574.38p {vdd/2-swing}
+ 6028.12p {vdd/2-swing} 6043.12p {vdd/2+swing}) td={period/2+skew}
Rdata_even data_even_src data_even 200
Rdata_early data_early_src data_early 200
Rdata_late data_late_src data_late 200
Vref_even ref_even_src 0 {vdd/2}
Vref_early ref_early_src 0 {vdd/2}
Vref_late ref_late_src 0 {vdd/2}
Rref_even ref_even_src ref_even 200
Rref_early ref_early_src ref_early 200
Rref_late ref_late_src ref_late 200
Xslicer_even data_even ref_even clk_even even_d even_db vdd 0 slicer
Xslicer_early data_early ref_early clk_early early_d early_db vdd 0 slicer
Xslicer_late data_late ref_late clk_late late_d late_db vdd 0 slicer

* a pair of deserialisers for each odd skew, each even one driving its odd one's strobe as in the lane
Xeven_early even_d clk_even strobe even_sel link_early even_early_q0 even_early_q1 even_early_q2 even_early_q3 vdd 0 deser4
Xearly early_d clk_early link_early vdd early_so early_q0 early_q1 early_q2 early_q3 vdd 0 deser4
Xeven_late even_d clk_even strobe even_sel link_late even_late_q0 even_late_q1 even_late_q2 even_late_q3 vdd 0 deser4
Xlate late_d clk_late link_late vdd late_so late_q0 late_q1 late_q2 late_q3 vdd 0 deser4
Cwlink_early link_early 0 {0.3f*cap_scale*wire_scale}
Cwlink_late link_late 0 {0.3f*cap_scale*wire_scale}

* logic inputs
Xload_even_early0 even_early_q0 vdd 0 framing_load
Xload_even_early1 even_early_q1 vdd 0 framing_load
Xload_even_early2 even_early_q2 vdd 0 framing_load
Xload_even_early3 even_early_q3 vdd 0 framing_load
Xload_even_late0 even_late_q0 vdd 0 framing_load
Xload_even_late1 even_late_q1 vdd 0 framing_load
Xload_even_late2 even_late_q2 vdd 0 framing_load
Xload_even_late3 even_late_q3 vdd 0 framing_load
Xload_early0 early_q0 vdd 0 framing_load
Xload_early1 early_q1 vdd 0 framing_load
Xload_early2 early_q2 vdd 0 framing_load
Xload_early3 early_q3 vdd 0 framing_load
Xload_late0 late_q0 vdd 0 framing_load
Xload_late1 late_q1 vdd 0 framing_load
Xload_late2 late_q2 vdd 0 framing_load
Xload_late3 late_q3 vdd 0 framing_load

* a 4 ps step gives the same figures as a 1 ps step with default tolerances at ss_hot, in a third of the time
.options reltol=2e-3 trtol=30
.control
compose even_bits values 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0
let odd_bits = 1 - even_bits
compose starts values 600.00000 1244.53125 1889.06250 2533.59375 3178.12500 3822.65625 4467.18750 5111.71875 5756.25000
compose first_bits values 1 5 9 13 18 22 26 30 34
compose sels values 1 1 1 1 0 0 0 0 1
save vdd even_d early_d late_d xeven_early.ck xeven_late.ck xearly.ck xlate.ck strobe even_early_q0 even_early_q1 even_early_q2 even_early_q3 even_late_q0 even_late_q1 even_late_q2 even_late_q3 early_q0 early_q1 early_q2 early_q3 late_q0 late_q1 late_q2 late_q3
tran 1p $&stop_time 0 4p

* first shift latch against its slicer, measured by benches/framing_margins.py
set wr_singlescale
set wr_vecnames
wrdata first_latch.txt v(vdd) v(even_d) v(early_d) v(late_d) v(xeven_early.ck) v(xeven_late.ck) v(xearly.ck) v(xlate.ck)

linearize
let last = length(strobe) - 1
let index = vector(length(strobe))

* strobe edges at the even pin, each within 60 ps of its source edge
let edge = vector(9)
let missing = 0
let k = 0
while k lt 9
  let start = nint(starts[k])
  let below = strobe[start, start + 60] lt vhalf
  if (mean(below) eq 0) | (mean(below) eq 1)
    let missing = missing + 1
  end
  let edge[k] = start + mean(below) * length(below)
  let k = k + 1
end

let errors = 0
let points = 0
let settle_max = 0
let hold_min = 1
let frame = 0
while frame lt 8
  let a = edge[frame]
  let c = edge[frame + 1]
  let wrong = vector(4) * 0
  let j = 0
  foreach inst even_early even_late early late
    let pattern = even_bits * (j lt 2) + odd_bits * (j ge 2)
    let i = 0
    foreach out q0 q1 q2 q3
      let level = {$inst}_{$out} gt vhalf
      let change = level[1, last] ne level[0, last - 1]
      let moment = index[0, last - 1] + 1

      * frame loaded after edge a, read on edge c
      if level[c] ne pattern[first_bits[frame] + i]
        let wrong[j] = 1
      end
      let window = change[a, c - 1]
      if vecmax(window) gt 0
        let settle = (vecmax(window * moment[a, c - 1]) - a) * 1p
        let hold = (vecmin(window * moment[a, c - 1] + (1 - window) * 1e9) - a) * 1p
        if settle gt settle_max
          let settle_max = settle
        end
        if hold lt hold_min
          let hold_min = hold
        end
      end
      let i = i + 1
    end
    let j = j + 1
  end

  * each odd skew is its own point, failed also by a wrong even frame
  let even_early_wrong = wrong[0]
  let even_late_wrong = wrong[1]
  let early_wrong = wrong[2]
  let late_wrong = wrong[3]
  let errors = errors + ((even_early_wrong + early_wrong) gt 0) + ((even_late_wrong + late_wrong) gt 0)
  let points = points + 2
  let phase_ps = starts[frame] - period * 1e12 * floor(starts[frame] / (period * 1e12))
  let sel_now = sels[frame]
  echo "strobe phase $&phase_ps ps, strobe_sel $&sel_now, wrong frames: even $&even_early_wrong $&even_late_wrong early $&early_wrong late $&late_wrong"
  let frame = frame + 1
end

if missing = 0
  let settle_ps_max = settle_max / 1p
  let hold_ps_min = hold_min / 1p
  echo "framing_errors = $&errors"
  echo "framing_points = $&points"
  echo "settle_ps_max = $&settle_ps_max"
  echo "hold_ps_min = $&hold_ps_min"
else
  echo "deser4 framing: $&missing strobe edges not found, no figures"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

deser4 framing across the strobe edge
.param period=156.25p frame_period={4*period} skew=20p d_lag=50p strobe_start=600p
.param sel_low=46.5p sel_high=124.6p
.param te=0 even_sel=0
.csparam period={period}
.csparam strobe_start={strobe_start}
.csparam sel_low={sel_low}
.csparam sel_high={sel_high}
.csparam vhalf={vdd/2}
.csparam stop_time={strobe_start+frame_period+150p}

.subckt framing_driver in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=20n nfin=4
Nn1 mid in vss vss nmos_lvt l=20n nfin=4
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4
Nn2 out mid vss vss nmos_lvt l=20n nfin=4
.ends

.subckt framing_load in vdd vss
Np1 out in vdd vdd pmos_lvt l=20n nfin=2
Nn1 out in vss vss nmos_lvt l=20n nfin=2
Cwire in vss {1f*cap_scale*wire_scale}
.ends

Vdd vdd 0 {vdd}
Veven_sel even_sel 0 {even_sel*vdd}

* clocks, the odd ones in the complement phase with their own skew
Vclk_even clk_even_src 0 pulse(0 {vdd} {te} 15p 15p {period/2-15p} {period})
Vclk_lead clk_lead_src 0 pulse(0 {vdd} {te-skew+period/2} 15p 15p {period/2-15p} {period})
Vclk_same clk_same_src 0 pulse(0 {vdd} {te+period/2} 15p 15p {period/2-15p} {period})
Vclk_lag clk_lag_src 0 pulse(0 {vdd} {te+skew+period/2} 15p 15p {period/2-15p} {period})
Rclk_even clk_even_src clk_even_in 200
Rclk_lead clk_lead_src clk_lead_in 200
Rclk_same clk_same_src clk_same_in 200
Rclk_lag clk_lag_src clk_lag_in 200
Xclk_even clk_even_in clk_even vdd 0 framing_driver
Xclk_lead clk_lead_in clk_lead vdd 0 framing_driver
Xclk_same clk_same_in clk_same vdd 0 framing_driver
Xclk_lag clk_lag_in clk_lag vdd 0 framing_driver

* divider output, 131 ps after a rising edge of the undelayed clock
Vstrobe strobe_src 0 pulse(0 {vdd} {strobe_start} 15p 15p {frame_period/2-15p} {frame_period})
Rstrobe strobe_src strobe_in 200
Xstrobe strobe_in strobe vdd 0 framing_driver

* slicer decisions, bit n taken on rising edge n of its own clock
* d_lag counts from the start of the clock source edge, so d moves about 35 ps after the clock pin rises at tt
Vd_even even_src 0 pwl(0 0 617.5p 0 632.5p {vdd} 773.75p {vdd} 788.75p 0 1086.25p 0 1101.25p {vdd} 1398.75p {vdd}
+ 1413.75p 0 1555p 0 1570p {vdd} 1711.25p {vdd} 1726.25p 0 1867.5p 0 1882.5p {vdd}) td={te+d_lag}
Vd_lead lead_src 0 pwl(0 {vdd} 617.5p {vdd} 632.5p 0 773.75p 0 788.75p {vdd} 1086.25p {vdd} 1101.25p 0 1398.75p 0
+ 1413.75p {vdd} 1555p {vdd} 1570p 0 1711.25p 0 1726.25p {vdd} 1867.5p {vdd} 1882.5p 0) td={te-skew+period/2+d_lag}
Vd_same same_src 0 pwl(0 {vdd} 617.5p {vdd} 632.5p 0 773.75p 0 788.75p {vdd} 1086.25p {vdd} 1101.25p 0 1398.75p 0
+ 1413.75p {vdd} 1555p {vdd} 1570p 0 1711.25p 0 1726.25p {vdd} 1867.5p {vdd} 1882.5p 0) td={te+period/2+d_lag}
Vd_lag lag_src 0 pwl(0 {vdd} 617.5p {vdd} 632.5p 0 773.75p 0 788.75p {vdd} 1086.25p {vdd} 1101.25p 0 1398.75p 0
+ 1413.75p {vdd} 1555p {vdd} 1570p 0 1711.25p 0 1726.25p {vdd} 1867.5p {vdd} 1882.5p 0) td={te+skew+period/2+d_lag}
Rd_even even_src even_d 200
Rd_lead lead_src lead_d 200
Rd_same same_src same_d 200
Rd_lag lag_src lag_d 200

* one even deserialiser drives three odd ones, one for each odd skew, to keep the run short
Xeven even_d clk_even strobe even_sel strobe_link even_q0 even_q1 even_q2 even_q3 vdd 0 deser4
Xlead lead_d clk_lead strobe_link vdd lead_so lead_q0 lead_q1 lead_q2 lead_q3 vdd 0 deser4
Xsame same_d clk_same strobe_link vdd same_so same_q0 same_q1 same_q2 same_q3 vdd 0 deser4
Xlag lag_d clk_lag strobe_link vdd lag_so lag_q0 lag_q1 lag_q2 lag_q3 vdd 0 deser4
Cstrobe_link strobe_link 0 {0.3f*cap_scale*wire_scale}

* logic inputs
Xload_even0 even_q0 vdd 0 framing_load
Xload_even1 even_q1 vdd 0 framing_load
Xload_even2 even_q2 vdd 0 framing_load
Xload_even3 even_q3 vdd 0 framing_load
Xload_lead0 lead_q0 vdd 0 framing_load
Xload_lead1 lead_q1 vdd 0 framing_load
Xload_lead2 lead_q2 vdd 0 framing_load
Xload_lead3 lead_q3 vdd 0 framing_load
Xload_same0 same_q0 vdd 0 framing_load
Xload_same1 same_q1 vdd 0 framing_load
Xload_same2 same_q2 vdd 0 framing_load
Xload_same3 same_q3 vdd 0 framing_load
Xload_lag0 lag_q0 vdd 0 framing_load
Xload_lag1 lag_q1 vdd 0 framing_load
Xload_lag2 lag_q2 vdd 0 framing_load
Xload_lag3 lag_q3 vdd 0 framing_load

.control
set num_threads=1
compose even_bits values 0 0 0 0 1 0 0 1 1 0 1 0 1 1
let odd_bits = 1 - even_bits
let errors = 0
let points = 0
let settle_max = 0
let hold_min = 1
save strobe even_q0 even_q1 even_q2 even_q3 lead_q0 lead_q1 lead_q2 lead_q3 same_q0 same_q1 same_q2 same_q3 lag_q0 lag_q1 lag_q2 lag_q3

let step = 0
while step lt 12
  let te_now = step * 20p

  * strobe_sel rule: the rising edge retimes only when the strobe edge lies well clear of it
  let y = strobe_start - te_now
  let y = y - period * floor(y / period)
  let sel_now = 1
  if y ge sel_low
    if y lt sel_high
      let sel_now = 0
    end
  end

  alterparam te = $&te_now
  alterparam even_sel = $&sel_now
  reset
  tran 1p $&stop_time
  linearize
  let last = length(strobe) - 1
  let index = vector(length(strobe))

  * strobe edges at the even pin
  let edge = vector(2)
  let k = 0
  while k lt 2
    let start = nint((strobe_start + k * 4 * period) / 1p)
    let below = strobe[start, start + 60] lt vhalf
    let edge[k] = start + mean(below) * length(below)
    let k = k + 1
  end
  let a = edge[0]
  let c = edge[1]

  * q0 is the decision of the even rising edge 359 to 515 ps before the strobe edge
  let first_bit = floor((strobe_start - sel_low - 2 * period - te_now) / period)

  let wrong = vector(4) * 0
  let j = 0
  foreach inst even lead same lag
    let pattern = even_bits * (j eq 0) + odd_bits * (j ne 0)
    let i = 0
    foreach out q0 q1 q2 q3
      let level = {$inst}_{$out} gt vhalf
      let change = level[1, last] ne level[0, last - 1]
      let moment = index[0, last - 1] + 1

      * frame loaded after the first edge, read on the next one
      if level[c] ne pattern[first_bit + i]
        let wrong[j] = 1
      end
      let window = change[a, c - 1]
      if vecmax(window) gt 0
        let settle = (vecmax(window * moment[a, c - 1]) - a) * 1p
        if settle gt settle_max
          let settle_max = settle
        end
      end

      * earliest change after either edge
      let k = 0
      while k lt 2
        let from = edge[k]
        let window = change[from, last - 1]
        if vecmax(window) gt 0
          let hold = (vecmin(window * moment[from, last - 1] + (1 - window) * 1e9) - from) * 1p
          if hold lt hold_min
            let hold_min = hold
          end
        end
        let k = k + 1
      end
      let i = i + 1
    end
    let j = j + 1
  end

  * each odd skew is its own sweep point, failed also by a wrong even frame
  let even_wrong = wrong[0]
  let lead_wrong = wrong[1]
  let same_wrong = wrong[2]
  let lag_wrong = wrong[3]
  let errors = errors + ((even_wrong + lead_wrong) gt 0) + ((even_wrong + same_wrong) gt 0) + ((even_wrong + lag_wrong) gt 0)
  let points = points + 3
  let te_ps = te_now / 1p
  echo "te_ps $&te_ps strobe_sel $&sel_now wrong frames: even $&even_wrong lead $&lead_wrong same $&same_wrong lag $&lag_wrong"
  destroy all
  let step = step + 1
end

let settle_ps_max = settle_max / 1p
let hold_ps_min = hold_min / 1p
echo "framing_errors = $&errors"
echo "framing_points = $&points"
echo "settle_ps_max = $&settle_ps_max"
echo "hold_ps_min = $&hold_ps_min"
.endc
.end

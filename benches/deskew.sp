deskew code sweep
.csparam supply = {vdd}

* supplies and code
Vsupply vdd 0 {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0

* clock from the spine
Vclock clock 0 pulse(0 {vdd} 20p 15p 15p 63.125p 156.25p)
Rclock clock spine_in {200*res_scale}
Nspine1p spine_mid spine_in vdd vdd pmos_lvt l=20n nfin=2 ; spine pre-driver
Nspine1n spine_mid spine_in 0 0 nmos_lvt l=20n nfin=2 ; spine pre-driver
Nspine2p in spine_mid vdd vdd pmos_lvt l=20n nfin=4 ; clk_buf strength
Nspine2n in spine_mid 0 0 nmos_lvt l=20n nfin=4 ; clk_buf strength
Cspine_mid spine_mid 0 {0.15f*cap_scale*wire_scale}
Cspine in 0 {0.5f*cap_scale*wire_scale} ; spine tap

Xdeskew in c0 c1 c2 c3 c4 c5 out vdd 0 deskew

* slicer and deser4 clock inputs
Nslicerp slicer_clk out vdd vdd pmos_lvt l=20n nfin=6 ; slicer clock input
Nslicern slicer_clk out 0 0 nmos_lvt l=20n nfin=6 ; slicer clock input
Ndeserp deser_clk out vdd vdd pmos_lvt l=20n nfin=4 ; deser4 clock input
Ndesern deser_clk out 0 0 nmos_lvt l=20n nfin=4 ; deser4 clock input
Cwire out 0 {1f*cap_scale*wire_scale} ; route to both
Cslicer slicer_clk 0 {0.5f*cap_scale*wire_scale}
Cdeser deser_clk 0 {0.5f*cap_scale*wire_scale}

.control
set curplot = new
set sweep = $curplot
let codes = vector(64)
let rise = vector(64)
let fall = vector(64)
let failures = 0
let duty = 0
setscale codes
let half = supply / 2
set threshold = $&half

* one short transient a code, measured on the second edge
let code = 0
dowhile code < 64
  alter vc0 dc = supply * (floor(code / 1) - 2 * floor(code / 2))
  alter vc1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vc2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vc3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vc4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vc5 dc = supply * floor(code / 32)
  tran 1p 0.65n
  set run = $curplot

* a failed meas leaves its zero in place, which is counted below
  let delay_rise = 0
  let delay_fall = 0
  let out_rise = 0
  let out_fall = 0
  let out_next = 0
  meas tran delay_rise trig v(in) val=$threshold rise=2 targ v(out) val=$threshold rise=2
  meas tran delay_fall trig v(in) val=$threshold fall=2 targ v(out) val=$threshold fall=2
  meas tran out_rise when v(out)=$threshold rise=2
  meas tran out_fall when v(out)=$threshold fall=2
  meas tran out_next when v(out)=$threshold rise=3

  setplot $sweep
  let codes[code] = code
  let delay_rise = {$run}.delay_rise
  let delay_fall = {$run}.delay_fall
  let out_rise = {$run}.out_rise
  let out_fall = {$run}.out_fall
  let out_next = {$run}.out_next
  let rise[code] = delay_rise * 1e12
  let fall[code] = delay_fall * 1e12
  if (delay_rise <= 0) | (delay_fall <= 0)
    let failures = failures + 1
  end
  if code = 63
    if (out_rise > 0) & (out_fall > out_rise) & (out_next > out_fall)
      let duty = 100 * (out_fall - out_rise) / (out_next - out_rise)
    else
      let failures = failures + 1
    end
  end
  destroy $run
  let code = code + 1
end

* figures over both edges
if failures = 0
  let step_rise = rise[1,63] - rise[0,62]
  let step_fall = fall[1,63] - fall[0,62]
  let max_step = vecmax(step_rise)
  let max_fall = vecmax(step_fall)
  if max_fall > max_step
    let max_step = max_fall
  end
  let min_step = vecmin(step_rise)
  let min_fall = vecmin(step_fall)
  if min_fall < min_step
    let min_step = min_fall
  end
  let range = rise[63] - rise[0]
  let range_fall = fall[63] - fall[0]
  if range_fall < range
    let range = range_fall
  end
  let delay_code0 = rise[0]
  echo "max_step_ps = $&max_step"
  echo "min_step_ps = $&min_step"
  echo "range_ps = $&range"
  echo "delay_code0_ps = $&delay_code0"
  echo "duty_pct_code63 = $&duty"
  wrdata deskew_table.txt rise
else
  echo "deskew sweep: $&failures codes with a failed measurement, no figures"
end
.endc
.end

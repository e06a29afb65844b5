ref_dac code sweep

* supply
vdd vdd 0 {vdd}

* code inputs, set by the loop below
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0

xdac c0 c1 c2 c3 c4 c5 c6 ref vdd 0 ref_dac

* slicer on the reference, clock parked low
vck ck 0 0
rck ck clk 200
vdata data 0 {0.5*vdd}
rdata data inp 200
xslc inp ref clk q qb vdd 0 slicer
Nlp ql q vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Nln ql q 0 0 nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07

.control
set num_threads=1
setplot new
set store = $curplot
op
set point = $curplot
setplot $store
let vsup = {$point}.v(vdd)
destroy $point

* every op opens a new plot, so the levels are kept in the one made above
let level = vector(128)
let k = 0
while k < 128
  alter vc0 = vsup * (k % 2)
  alter vc1 = vsup * (floor(k / 2) % 2)
  alter vc2 = vsup * (floor(k / 4) % 2)
  alter vc3 = vsup * (floor(k / 8) % 2)
  alter vc4 = vsup * (floor(k / 16) % 2)
  alter vc5 = vsup * (floor(k / 32) % 2)
  alter vc6 = vsup * (floor(k / 64) % 2)
  op
  set point = $curplot
  setplot $store
  let level[k] = {$point}.v(ref)
  destroy $point
  let k = k + 1
end

let step = level[1,127] - level[0,126]
let low = level[0]
let high = level[127]
let maxstep = vecmax(step) * 1000
let minstep = vecmin(step) * 1000
echo "ref_dac_low_v = $&low"
echo "ref_dac_high_v = $&high"
echo "ref_dac_max_step_mv = $&maxstep"
echo "ref_dac_min_step_mv = $&minstep"
.endc
.end

slicer resolution at the ends of the reference span

.param cml={0.2*vdd} cmh={0.8*vdd} dv=0.02

* supply
vdd vdd 0 {vdd}

* 6.4 GHz clock, first rising edge at 50 ps
vck ck 0 PULSE(0 {vdd} 50p 15p 15p 63.125p 156.25p)

* low common mode, data steps -20 +20 -20 +20 mV between edges
vdl dl 0 PWL(0 {cml-dv} 166.25p {cml-dv} 181.25p {cml+dv} 322.5p {cml+dv} 337.5p {cml-dv}
+ 478.75p {cml-dv} 493.75p {cml+dv})
rdl dl inpl 200
vrl rl 0 {cml}
rrl rl innl 200
rckl ck clkl 200
xlow inpl innl clkl ql qbl vdd 0 slicer

* high common mode
vdh dh 0 PWL(0 {cmh-dv} 166.25p {cmh-dv} 181.25p {cmh+dv} 322.5p {cmh+dv} 337.5p {cmh-dv}
+ 478.75p {cmh-dv} 493.75p {cmh+dv})
rdh dh inph 200
vrh rh 0 {cmh}
rrh rh innh 200
rckh ck clkh 200
xhigh inph innh clkh qh qbh vdd 0 slicer

* deser4 data input on each q
Nlpl dsl ql vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Nlnl dsl ql 0 0 nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Cwll ql 0 {0.15f*cap_scale*wire_scale}
Nlph dsh qh vdd vdd pmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Nlnh dsh qh 0 0 nmos_lvt l=20n nfin=4 asej=5.832e-15 adej=5.832e-15 psej=6.48e-07 pdej=6.48e-07
Cwlh qh 0 {0.15f*cap_scale*wire_scale}

.tran 0.25p 560p

.control
set num_threads=1
run
let half = v(vdd)[0] / 2

* +20 mV on the second edge, -20 mV on the third
meas tran rise_low trig v(clkl) val=$&half rise=2 targ v(ql) val=$&half rise=1 td=200p
meas tran fall_low trig v(clkl) val=$&half rise=3 targ v(ql) val=$&half fall=1 td=360p
meas tran rise_high trig v(clkh) val=$&half rise=2 targ v(qh) val=$&half rise=1 td=200p
meas tran fall_high trig v(clkh) val=$&half rise=3 targ v(qh) val=$&half fall=1 td=360p

let low = 0.5 * (rise_low + fall_low + abs(rise_low - fall_low)) * 1e12
let high = 0.5 * (rise_high + fall_high + abs(rise_high - fall_high)) * 1e12
echo "slicer_resolve_low_ps = $&low"
echo "slicer_resolve_high_ps = $&high"
.endc
.end

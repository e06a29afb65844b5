rx_amp dc transfer

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsettle settle vss 0

* plate stand-in
Vin in vss 0.35

Xamp in settle out vdd vss rx_amp

* two slicer inputs, complementary 8+8 fins each, and wire
Nloadn1 vss out vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nloadp1 vdd out vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nloadn2 vss out vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nloadp2 vdd out vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Cwire out vss {1f*cap_scale*wire_scale}

.control
set num_threads=1
dc vin 0 0.75 0.001

* trip point and small-signal gain
let diff = v(out) - v(in)
meas dc trip_v find v(in) when diff=0
let lo = trip_v - 0.001
let hi = trip_v + 0.001
meas dc out_lo find v(out) at=lo
meas dc out_hi find v(out) at=hi
let gain = abs(out_hi - out_lo) / 0.002

* large-signal gain against small-signal, within 200 mV of trip
let x = v(in) - trip_v
let inside = abs(x) le 0.2
* a sweep point right at trip would divide by zero
let xsafe = x + (abs(x) lt 1e-6) * 1e-3
let large = abs((v(out) - trip_v) / xsafe)
let dev = 100 * inside * abs(large / gain - 1)
let linearity = vecmax(dev)

* static supply current at trip
meas dc idd find i(vdd) at=trip_v
let supply_ua = -1e6 * idd

echo "rx_amp_gain = $&gain"
echo "rx_amp_linearity_pct = $&linearity"
echo "rx_amp_trip_v = $&trip_v"
echo "rx_amp_supply_ua = $&supply_ua"
.endc
.end

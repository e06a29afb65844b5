plate step at the three steering positions

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}

* data step through the mux output impedance
Vdata data vss pwl(0 0 50p 0 65p {vdd})

* position 0: segments 0 to 3
Rsrc0 data in0 200
Xdrv0 in0 hi hi hi hi vss vss seg00 seg01 seg02 seg03 seg04 seg05 vdd vss tx_driver
Xplate0 seg00 seg01 seg02 seg03 seg04 seg05 rx0 vss vss vss plate_pair
Xamp0 rx0 vss out0 vdd vss rx_amp

* position 1: segments 1 to 4
Rsrc1 data in1 200
Xdrv1 in1 vss hi hi hi hi vss seg10 seg11 seg12 seg13 seg14 seg15 vdd vss tx_driver
Xplate1 seg10 seg11 seg12 seg13 seg14 seg15 rx1 vss vss vss plate_pair
Xamp1 rx1 vss out1 vdd vss rx_amp

* position 2: segments 2 to 5
Rsrc2 data in2 200
Xdrv2 in2 vss vss hi hi hi hi seg20 seg21 seg22 seg23 seg24 seg25 vdd vss tx_driver
Xplate2 seg20 seg21 seg22 seg23 seg24 seg25 rx2 vss vss vss plate_pair
Xamp2 rx2 vss out2 vdd vss rx_amp

* two slicer inputs on each amplifier output, 8+8 fins each, and wire
Nl0n vss out0 vss vss nmos_lvt l=20n nfin=16 asej=2.3328e-14 adej=2.3328e-14 psej=2.592e-06 pdej=2.592e-06
Nl0p vdd out0 vdd vdd pmos_lvt l=20n nfin=16 asej=2.3328e-14 adej=2.3328e-14 psej=2.592e-06 pdej=2.592e-06
Cl0 out0 vss {1f*cap_scale*wire_scale}
Nl1n vss out1 vss vss nmos_lvt l=20n nfin=16 asej=2.3328e-14 adej=2.3328e-14 psej=2.592e-06 pdej=2.592e-06
Nl1p vdd out1 vdd vdd pmos_lvt l=20n nfin=16 asej=2.3328e-14 adej=2.3328e-14 psej=2.592e-06 pdej=2.592e-06
Cl1 out1 vss {1f*cap_scale*wire_scale}
Nl2n vss out2 vss vss nmos_lvt l=20n nfin=16 asej=2.3328e-14 adej=2.3328e-14 psej=2.592e-06 pdej=2.592e-06
Nl2p vdd out2 vdd vdd pmos_lvt l=20n nfin=16 asej=2.3328e-14 adej=2.3328e-14 psej=2.592e-06 pdej=2.592e-06
Cl2 out2 vss {1f*cap_scale*wire_scale}

.tran 0.5p 250p

.control
set num_threads=1
run
meas tran before0 find v(rx0) at=45p
meas tran after0 find v(rx0) at=165p
meas tran before1 find v(rx1) at=45p
meas tran after1 find v(rx1) at=165p
meas tran before2 find v(rx2) at=45p
meas tran after2 find v(rx2) at=165p
let swing0 = 1000 * abs(before0 - after0)
let swing1 = 1000 * abs(before1 - after1)
let swing2 = 1000 * abs(before2 - after2)
echo "plate_swing_pos0_mv = $&swing0"
echo "plate_swing_pos1_mv = $&swing1"
echo "plate_swing_pos2_mv = $&swing2"
.endc
.end

CLUPAS lat45 with its coils, both states, 2 to 4 GHz
* The cell is placed twice, driven differentially from port 1 and from port 2, with
* ideal sources and resistors standing in for baluns, as in core.sp.
.include $ROOT/spice/coil.sp
.include $ROOT/spice/lat45.sp
.param state=0

vdd vdd 0 {vdd}

* STATE BIT
vbit bit_drive 0 {vdd*state}
rbit bit_drive bit 1k

* LAT45, 100 OHM DIFFERENTIAL PORTS
x45f n45f_ap n45f_an n45f_bp n45f_bn bit vdd 0 lat45
v45f_ap n45f_ap_s 0 dc 0 ac 1
r45f_ap n45f_ap_s n45f_ap 50
v45f_an n45f_an_s 0 dc 0 ac 1 180
r45f_an n45f_an_s n45f_an 50
r45f_bp n45f_bp 0 50
r45f_bn n45f_bn 0 50
x45r n45r_ap n45r_an n45r_bp n45r_bn bit vdd 0 lat45
r45r_ap n45r_ap 0 50
r45r_an n45r_an 0 50
v45r_bp n45r_bp_s 0 dc 0 ac 1
r45r_bp n45r_bp_s n45r_bp 50
v45r_bn n45r_bn_s 0 dc 0 ac 1 180
r45r_bn n45r_bn_s n45r_bn 50

.control
foreach s 0 1
  alterparam state = $s
  reset
  ac lin 41 2e9 4e9
  * a differential EMF of 2 V, so S21 = Vout and S11 = Vin - 1
  let s11 = v(n45f_ap) - v(n45f_an) - 1
  let s21 = v(n45f_bp) - v(n45f_bn)
  let s22 = v(n45r_bp) - v(n45r_bn) - 1
  let s12 = v(n45r_ap) - v(n45r_an)
  wrdata core_lat45_b$s s11 s12 s21 s22
  * common mode at the output, against the differential output
  let cm = (v(n45f_bp) + v(n45f_bn)) / 2
  wrdata core_lat45_cm_b$s cm s21
  destroy all
end
.endc
.end

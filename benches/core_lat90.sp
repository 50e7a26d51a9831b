CLUPAS lat90 with its coils, both states, 2 to 4 GHz
* The cell is placed twice, driven differentially from port 1 and from port 2, with
* ideal sources and resistors standing in for baluns, as in core.sp.
.include $ROOT/spice/coil.sp
.include $ROOT/spice/lat90.sp
.param state=0

vdd vdd 0 {vdd}

* STATE BIT
vbit bit_drive 0 {vdd*state}
rbit bit_drive bit 1k

* LAT90, 100 OHM DIFFERENTIAL PORTS
x90f n90f_ap n90f_an n90f_bp n90f_bn bit vdd 0 lat90
v90f_ap n90f_ap_s 0 dc 0 ac 1
r90f_ap n90f_ap_s n90f_ap 50
v90f_an n90f_an_s 0 dc 0 ac 1 180
r90f_an n90f_an_s n90f_an 50
r90f_bp n90f_bp 0 50
r90f_bn n90f_bn 0 50
x90r n90r_ap n90r_an n90r_bp n90r_bn bit vdd 0 lat90
r90r_ap n90r_ap 0 50
r90r_an n90r_an 0 50
v90r_bp n90r_bp_s 0 dc 0 ac 1
r90r_bp n90r_bp_s n90r_bp 50
v90r_bn n90r_bn_s 0 dc 0 ac 1 180
r90r_bn n90r_bn_s n90r_bn 50

.control
foreach s 0 1
  alterparam state = $s
  reset
  ac lin 41 2e9 4e9
  * a differential EMF of 2 V, so S21 = Vout and S11 = Vin - 1
  let s11 = v(n90f_ap) - v(n90f_an) - 1
  let s21 = v(n90f_bp) - v(n90f_bn)
  let s22 = v(n90r_bp) - v(n90r_bn) - 1
  let s12 = v(n90r_ap) - v(n90r_an)
  wrdata core_lat90_b$s s11 s12 s21 s22
  * common mode at the output, against the differential output
  let cm = (v(n90f_bp) + v(n90f_bn)) / 2
  wrdata core_lat90_cm_b$s cm s21
  destroy all
end
.endc
.end

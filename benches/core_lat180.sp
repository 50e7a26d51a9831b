CLUPAS lat180 with its coils, both states, 2 to 4 GHz
* The cell is placed twice, driven differentially from port 1 and from port 2, with
* ideal sources and resistors standing in for baluns, as in core.sp.
.include $ROOT/spice/coil.sp
.include $ROOT/spice/lat180.sp
.param state=0

vdd vdd 0 {vdd}

* STATE BIT
vbit bit_drive 0 {vdd*state}
rbit bit_drive bit 1k

* LAT180, 200 OHM DIFFERENTIAL PORTS
x180f n180f_ap n180f_an n180f_bp n180f_bn bit vdd 0 lat180
v180f_ap n180f_ap_s 0 dc 0 ac 1
r180f_ap n180f_ap_s n180f_ap 100
v180f_an n180f_an_s 0 dc 0 ac 1 180
r180f_an n180f_an_s n180f_an 100
r180f_bp n180f_bp 0 100
r180f_bn n180f_bn 0 100
x180r n180r_ap n180r_an n180r_bp n180r_bn bit vdd 0 lat180
r180r_ap n180r_ap 0 100
r180r_an n180r_an 0 100
v180r_bp n180r_bp_s 0 dc 0 ac 1
r180r_bp n180r_bp_s n180r_bp 100
v180r_bn n180r_bn_s 0 dc 0 ac 1 180
r180r_bn n180r_bn_s n180r_bn 100

.control
foreach s 0 1
  alterparam state = $s
  reset
  ac lin 41 2e9 4e9
  * a differential EMF of 2 V, so S21 = Vout and S11 = Vin - 1
  let s11 = v(n180f_ap) - v(n180f_an) - 1
  let s21 = v(n180f_bp) - v(n180f_bn)
  let s22 = v(n180r_bp) - v(n180r_bn) - 1
  let s12 = v(n180r_ap) - v(n180r_an)
  wrdata core_lat180_b$s s11 s12 s21 s22
  * common mode at the output, against the differential output
  let cm = (v(n180f_bp) + v(n180f_bn)) / 2
  wrdata core_lat180_cm_b$s cm s21
  destroy all
end
.endc
.end

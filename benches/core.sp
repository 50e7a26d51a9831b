CLUPAS lattice cells with their coils, both states, 2 to 4 GHz
* Each cell is placed twice, driven differentially from port 1 and from port 2, with
* ideal sources and resistors standing in for baluns. ngspice's .sp slows steeply past
* eight ports, so the S-parameters are taken from ac node voltages instead.
.include $ROOT/spice/coil.sp
.include $ROOT/spice/lat180.sp
.include $ROOT/spice/lat90.sp
.include $ROOT/spice/lat45.sp
.param state=0

vdd vdd 0 {vdd}

* STATE BIT
vbit bit_drive 0 {vdd*state}
* each cell has its own resistor, so no RF reaches one cell from another's gates
rbit_180f bit_drive bit_180f 1k
rbit_180r bit_drive bit_180r 1k
rbit_90f bit_drive bit_90f 1k
rbit_90r bit_drive bit_90r 1k
rbit_45f bit_drive bit_45f 1k
rbit_45r bit_drive bit_45r 1k

* LAT180, 200 OHM DIFFERENTIAL PORTS
x180f n180f_ap n180f_an n180f_bp n180f_bn bit_180f vdd 0 lat180
v180f_ap n180f_ap_s 0 dc 0 ac 1
r180f_ap n180f_ap_s n180f_ap 100
v180f_an n180f_an_s 0 dc 0 ac 1 180
r180f_an n180f_an_s n180f_an 100
r180f_bp n180f_bp 0 100
r180f_bn n180f_bn 0 100
x180r n180r_ap n180r_an n180r_bp n180r_bn bit_180r vdd 0 lat180
r180r_ap n180r_ap 0 100
r180r_an n180r_an 0 100
v180r_bp n180r_bp_s 0 dc 0 ac 1
r180r_bp n180r_bp_s n180r_bp 100
v180r_bn n180r_bn_s 0 dc 0 ac 1 180
r180r_bn n180r_bn_s n180r_bn 100

* LAT90, 100 OHM DIFFERENTIAL PORTS
x90f n90f_ap n90f_an n90f_bp n90f_bn bit_90f vdd 0 lat90
v90f_ap n90f_ap_s 0 dc 0 ac 1
r90f_ap n90f_ap_s n90f_ap 50
v90f_an n90f_an_s 0 dc 0 ac 1 180
r90f_an n90f_an_s n90f_an 50
r90f_bp n90f_bp 0 50
r90f_bn n90f_bn 0 50
x90r n90r_ap n90r_an n90r_bp n90r_bn bit_90r vdd 0 lat90
r90r_ap n90r_ap 0 50
r90r_an n90r_an 0 50
v90r_bp n90r_bp_s 0 dc 0 ac 1
r90r_bp n90r_bp_s n90r_bp 50
v90r_bn n90r_bn_s 0 dc 0 ac 1 180
r90r_bn n90r_bn_s n90r_bn 50

* LAT45, 100 OHM DIFFERENTIAL PORTS
x45f n45f_ap n45f_an n45f_bp n45f_bn bit_45f vdd 0 lat45
v45f_ap n45f_ap_s 0 dc 0 ac 1
r45f_ap n45f_ap_s n45f_ap 50
v45f_an n45f_an_s 0 dc 0 ac 1 180
r45f_an n45f_an_s n45f_an 50
r45f_bp n45f_bp 0 50
r45f_bn n45f_bn 0 50
x45r n45r_ap n45r_an n45r_bp n45r_bn bit_45r vdd 0 lat45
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
  let s11 = v(n180f_ap) - v(n180f_an) - 1
  let s21 = v(n180f_bp) - v(n180f_bn)
  let s22 = v(n180r_bp) - v(n180r_bn) - 1
  let s12 = v(n180r_ap) - v(n180r_an)
  wrdata core_lat180_b$s s11 s12 s21 s22
  let s11 = v(n90f_ap) - v(n90f_an) - 1
  let s21 = v(n90f_bp) - v(n90f_bn)
  let s22 = v(n90r_bp) - v(n90r_bn) - 1
  let s12 = v(n90r_ap) - v(n90r_an)
  wrdata core_lat90_b$s s11 s12 s21 s22
  let s11 = v(n45f_ap) - v(n45f_an) - 1
  let s21 = v(n45f_bp) - v(n45f_bn)
  let s22 = v(n45r_bp) - v(n45r_bn) - 1
  let s12 = v(n45r_ap) - v(n45r_an)
  wrdata core_lat45_b$s s11 s12 s21 s22
  destroy all
end
.endc
.end

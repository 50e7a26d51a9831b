CLUPAS code steps under a 3 GHz tone
.include $ROOT/benches/chain.inc

xdut inp inn outp outn b2 b1 b0 iref vdd 0 clupas
vdd vdd 0 {vdd}
iref 0 iref 100u

* CODE SEQUENCE
* codes 0 to 7, 60 ns each, 100 ps edges through 1 kOhm
vb2 b2_drive 0 pwl(0 0 240n 0 240.1n {vdd})
vb1 b1_drive 0 pwl(0 0 120n 0 120.1n {vdd} 240n {vdd} 240.1n 0 360n 0 360.1n {vdd})
vb0 b0_drive 0 pwl(0 0 60n 0 60.1n {vdd} 120n {vdd} 120.1n 0 180n 0 180.1n {vdd} 240n {vdd} 240.1n 0 300n 0 300.1n {vdd} 360n {vdd} 360.1n 0 420n 0 420.1n {vdd})
rb2 b2_drive b2 1k
rb1 b1_drive b1 1k
rb0 b0_drive b0 1k

* TONE
* 10 mV differential at 3 GHz from 100 ohm through an ideal balun
vtone source 0 dc 0 sin(0 10m 3e9)
ebalun_p source_p 0 source 0 0.5
ebalun_n source_n 0 source 0 -0.5
rsource_p source_p inp 50
rsource_n source_n inn 50

* LOAD
rload_p outp 0 50
rload_n outn 0 50

.control
save outp outn
+ xdut.xlat180.xcore.inner_sp xdut.xlat180.xcore.inner_sn xdut.xlat180.xcore.inner_cp xdut.xlat180.xcore.inner_cn
+ xdut.xlat90.xcore.inner_sp xdut.xlat90.xcore.inner_sn xdut.xlat90.xcore.inner_cp xdut.xlat90.xcore.inner_cn
+ xdut.xlat45.xcore.inner_sp xdut.xlat45.xcore.inner_sn xdut.xlat45.xcore.inner_cp xdut.xlat45.xcore.inner_cn
tran 10p 480n 0 10p
let out = v(outp) - v(outn)
wrdata steps_out out
set wr_singlescale
wrdata steps_nodes v(xdut.xlat180.xcore.inner_sp) v(xdut.xlat180.xcore.inner_sn) v(xdut.xlat180.xcore.inner_cp) v(xdut.xlat180.xcore.inner_cn)
+ v(xdut.xlat90.xcore.inner_sp) v(xdut.xlat90.xcore.inner_sn) v(xdut.xlat90.xcore.inner_cp) v(xdut.xlat90.xcore.inner_cn)
+ v(xdut.xlat45.xcore.inner_sp) v(xdut.xlat45.xcore.inner_sn) v(xdut.xlat45.xcore.inner_cp) v(xdut.xlat45.xcore.inner_cn)
.endc
.end

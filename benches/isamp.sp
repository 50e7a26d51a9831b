Interstage amplifier alone, 200 ohm differential source, 100 ohm differential load
.include $ROOT/spice/bias.sp
.include $ROOT/spice/isamp.sp
.param drive_in=1 drive_out=0

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdd_amp vdd_amp 0 {vdd}
iref vdd iref 100u
xbias iref vdd 0 nb vcas bias
xdut inp inn outp outn vdd_amp 0 nb isamp

* SOURCE
* ideal balun from a 200 ohm single-ended source, centre tap grounded
vsig sig 0 dc 0 ac {drive_in}
rsig sig bal 200
ebal_p bal_p 0 bal 0 0.5
ebal_n bal_n 0 bal 0 -0.5
vsense_p bal_p inp 0
vsense_n bal_n inn 0
fbal_p bal 0 vsense_p 0.5
fbal_n bal 0 vsense_n -0.5

* LOAD
* 50 ohm each side, 100 ohm differential
rload_p outp 0 50
rload_n outn 0 50
iprobe_p 0 outp dc 0 ac {drive_out}
iprobe_n outn 0 dc 0 ac {drive_out}

.control
* OPERATING POINT
op
let id_side = @m.xdut.xmp_p.msky130_fd_pr__pfet_01v8[id]
let isamp_id_ma = 1e3*abs(id_side)
let isamp_pdc_mw = 1e3*{vdd}*abs(i(vdd_amp))
let vout_cm = v(xdut.ocm)
let vgate_p = v(xdut.pgate_p)
let vgate_n = v(xdut.ngate_p)
let gmid_n = @m.xdut.xmn_p.msky130_fd_pr__nfet_01v8[gm]/abs(id_side)
let gmid_p = @m.xdut.xmp_p.msky130_fd_pr__pfet_01v8[gm]/abs(id_side)
echo "isamp_id_ma = $&isamp_id_ma"
echo "isamp_pdc_mw = $&isamp_pdc_mw"
echo "vout_cm = $&vout_cm"
echo "vgate_p = $&vgate_p"
echo "vgate_n = $&vgate_n"
echo "gmid_n = $&gmid_n"
echo "gmid_p = $&gmid_p"

* HEADROOM
* Vds - Vdsat of every device that is not diode-connected; ngspice gives both as
* positive numbers for a PMOS in saturation
let headroom_xmn_p_mv = 1e3*(@m.xdut.xmn_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn_p.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_xmn_p_mv = $&headroom_xmn_p_mv"
let headroom_xmnc_p_mv = 1e3*(@m.xdut.xmnc_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnc_p.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_xmnc_p_mv = $&headroom_xmnc_p_mv"
let headroom_xreplica_mv = 1e3*(@m.xdut.xreplica.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xreplica.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_xreplica_mv = $&headroom_xreplica_mv"
let headroom_xreplicac_mv = 1e3*(@m.xdut.xreplicac.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xreplicac.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_xreplicac_mv = $&headroom_xreplicac_mv"
let headroom_xnsink_mv = 1e3*(@m.xdut.xnsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xnsink.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_xnsink_mv = $&headroom_xnsink_mv"
let headroom_xpsink_mv = 1e3*(@m.xdut.xpsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xpsink.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_xpsink_mv = $&headroom_xpsink_mv"
let headroom_xmp_p_mv = 1e3*(@m.xdut.xmp_p.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp_p.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_xmp_p_mv = $&headroom_xmp_p_mv"
let headroom_xmpc_p_mv = 1e3*(@m.xdut.xmpc_p.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmpc_p.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_xmpc_p_mv = $&headroom_xmpc_p_mv"
let headroom_xpreplica_mv = 1e3*(@m.xdut.xpreplica.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xpreplica.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_xpreplica_mv = $&headroom_xpreplica_mv"
let headroom_xpncas_mv = 1e3*(@m.xdut.xpncas.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xpncas.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_xpncas_mv = $&headroom_xpncas_mv"
let headroom_min_mv = min(min(min(min(min(min(min(min(min(headroom_xmn_p_mv, headroom_xmnc_p_mv), headroom_xreplica_mv), headroom_xreplicac_mv), headroom_xnsink_mv), headroom_xpsink_mv), headroom_xmp_p_mv), headroom_xmpc_p_mv), headroom_xpreplica_mv), headroom_xpncas_mv)
echo "headroom_min_mv = $&headroom_min_mv"

* FORWARD
ac lin 3 2e9 4e9
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let gain_db = db(vout/vin)
let yin = i(vsense_p)/vin
let cin_ff = 1e15*imag(yin)/(2*pi*frequency)
let rin_ohm = 1/real(yin)
let s21_db = db(2*sqrt(2)*vout)
* the same with the input capacitance tuned out, as lat180 does in the chain
let s21_tuned_db = db(2*sqrt(2)*(vout/vin)*rin_ohm/(rin_ohm + 200))
print gain_db s21_db s21_tuned_db cin_ff rin_ohm
let isamp_gain_db = vecmin(gain_db)
let isamp_s21_db = vecmin(s21_db)
let isamp_s21_tuned_db = vecmin(s21_tuned_db)
let isamp_cin_ff = cin_ff[1]
let isamp_rin_ohm = rin_ohm[1]
echo "isamp_gain_db = $&isamp_gain_db"
echo "isamp_s21_db = $&isamp_s21_db"
echo "isamp_s21_tuned_db = $&isamp_s21_tuned_db"
echo "isamp_cin_ff = $&isamp_cin_ff"
echo "isamp_rin_ohm = $&isamp_rin_ohm"

* REVERSE
* source off, differential current into the output
alterparam drive_in = 0
alterparam drive_out = 1
reset
ac lin 21 2e9 4e9
let zmeasured = v(outp) - v(outn)
let zout = 1/(1/zmeasured - 1/100)
let s22_db = db((zout - 100)/(zout + 100))
let rout = real(zout)
let isamp_s22_max_db = vecmax(s22_db)
let isamp_rout_ohm = rout[10]
echo "isamp_s22_max_db = $&isamp_s22_max_db"
echo "isamp_rout_ohm = $&isamp_rout_ohm"
.endc
.end

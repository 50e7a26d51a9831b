LNA design bench: 100 ohm differential source, lat180 and interstage amplifier load
.include $ROOT/spice/coil.sp
.include $ROOT/spice/input_coil.sp
.include $ROOT/spice/lat180_core.sp
.include $ROOT/spice/lat180.sp
.include $ROOT/spice/isamp.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/lna.sp

* SUPPLIES AND BIAS
* separate supply sources so the LNA's own power can be read
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_next vdd_next 0 {vdd}
iref vdd_bias iref 100u
xbias iref vdd_bias 0 nb vcas bias

* SOURCE
* ideal balun: two 50 ohm halves in antiphase; ngspice adds 27 K to a resistor's
* instance temperature in .noise, so -10.15 C holds them at 290 K
vsp src_p 0 dc 0 ac 0.5
vsn src_n 0 dc 0 ac 0.5 180
rsp src_p inp 50 temp=-10.15
rsn src_n inn 50 temp=-10.15

* the chain's input coil, outside the LNA cell
xcoil inp inn input_coil
xlna inp inn outp outn vdd 0 nb vcas lna

* LOAD
* lat180 in code 0, then the interstage amplifier into a noiseless 100 ohm differential load
vbit bit_drive 0 0
rbit bit_drive bit 1k
xlat outp outn mid_p mid_n bit vdd_next 0 lat180
xnext mid_p mid_n next_p next_n vdd_next 0 nb isamp
rnext_p next_p 0 50 noisy=0
rnext_n next_n 0 50 noisy=0

.control
* OPERATING POINT
op
let gm = @m.xlna.xmn_p.msky130_fd_pr__nfet_01v8[gm]
let id = @m.xlna.xmn_p.msky130_fd_pr__nfet_01v8[id]
let lna_gm_id = gm/id
let lna_gm_id_p = @m.xlna.xmp_p.msky130_fd_pr__pfet_01v8[gm]/id
let lna_id_ma = 1000*id
let lna_pdc_mw = -1000*i(vdd)*v(vdd)
let bias_pdc_mw = -1000*i(vdd_bias)*v(vdd_bias)
let vout_cm = v(xlna.ocm)
* Vds - Vdsat of the stack, both given as positive numbers for a PMOS in saturation
let margins = vector(8)
let margins[0] = @m.xlna.xmn_p.msky130_fd_pr__nfet_01v8[vds] - @m.xlna.xmn_p.msky130_fd_pr__nfet_01v8[vdsat]
let margins[1] = @m.xlna.xmn_n.msky130_fd_pr__nfet_01v8[vds] - @m.xlna.xmn_n.msky130_fd_pr__nfet_01v8[vdsat]
let margins[2] = @m.xlna.xmnc_p.msky130_fd_pr__nfet_01v8[vds] - @m.xlna.xmnc_p.msky130_fd_pr__nfet_01v8[vdsat]
let margins[3] = @m.xlna.xmnc_n.msky130_fd_pr__nfet_01v8[vds] - @m.xlna.xmnc_n.msky130_fd_pr__nfet_01v8[vdsat]
let margins[4] = @m.xlna.xmpc_p.msky130_fd_pr__pfet_01v8[vds] - @m.xlna.xmpc_p.msky130_fd_pr__pfet_01v8[vdsat]
let margins[5] = @m.xlna.xmpc_n.msky130_fd_pr__pfet_01v8[vds] - @m.xlna.xmpc_n.msky130_fd_pr__pfet_01v8[vdsat]
let margins[6] = @m.xlna.xmp_p.msky130_fd_pr__pfet_01v8[vds] - @m.xlna.xmp_p.msky130_fd_pr__pfet_01v8[vdsat]
let margins[7] = @m.xlna.xmp_n.msky130_fd_pr__pfet_01v8[vds] - @m.xlna.xmp_n.msky130_fd_pr__pfet_01v8[vdsat]
let lna_headroom_mv = 1000*vecmin(margins)
echo "lna_gm_id = $&lna_gm_id"
echo "lna_gm_id_p = $&lna_gm_id_p"
echo "lna_id_ma = $&lna_id_ma"
echo "lna_pdc_mw = $&lna_pdc_mw"
echo "bias_pdc_mw = $&bias_pdc_mw"
echo "vout_cm = $&vout_cm"
echo "lna_headroom_mv = $&lna_headroom_mv"

* GAIN AND MATCH
ac lin 21 2e9 4e9
let h = v(outp)-v(outn)
let gain_db = db(2*h)
let lna_gain_db = vecmin(gain_db)
let iin = (v(src_p)-v(inp))/50
let zin = (v(inp)-v(inn))/iin
let s11_db = db((zin-100)/(zin+100))
let lna_s11_max_db = vecmax(s11_db)
let hmag = abs(h)
let hnext = abs(v(next_p)-v(next_n))
let frontend_gain_db = vecmin(db(2*hnext))
echo "lna_gain_db = $&lna_gain_db"
echo "lna_s11_max_db = $&lna_s11_max_db"
echo "frontend_gain_db = $&frontend_gain_db"

* NOISE
* Each source resistor reaches the output with gain |h|/2 from its own 0.5 V drive, so
* the source's output noise is 4 k 290 K (100 ohm) |h|^2. The loaded figure counts the
* lattice and interstage noise that reaches the LNA output; lna.py keeps the LNA's own.
noise v(outp,outn) vsp lin 21 2e9 4e9 1
setplot noise1
let source_psd = 4*1.380649e-23*290*100*ac1.hmag^2
let nf_loaded_db = db(onoise_spectrum/sqrt(source_psd))
let lna_nf_loaded_max_db = vecmax(nf_loaded_db)
echo "lna_nf_loaded_max_db = $&lna_nf_loaded_max_db"
set filetype=ascii
write lna_noise.raw
.endc
.end

Front-end search: input coil, LNA, lat180 in code 0 and interstage amplifier into 100 ohm
.include $ROOT/spice/coil.sp
.include $ROOT/design/frontend_search/lna.inc
.include $ROOT/design/frontend_search/lat180.inc
.include $ROOT/design/frontend_search/isamp.inc
vdd vdd 0 {vdd}
vdd_i vdd_i 0 {vdd}
vdd_b vdd_b 0 {vdd}
iref vdd_b iref 100u
xbias iref vdd_b 0 nb vcas bias
vin source 0 dc 0 ac 1
ebalun_p source_p 0 source 0 0.5
ebalun_n source_n 0 source 0 -0.5
rsource_p source_p inp 50 temp=-10.15
rsource_n source_n inn 50 temp=-10.15
xcoil inp inn coil l={lcoil} r={rcoil} cs={cscoil} cg={cgcoil}
xlna inp inn lo_p lo_n vdd 0 nb lnax %LNA%
xlat lo_p lo_n mid_p mid_n vdd_i 0 latx %LAT%
xisa mid_p mid_n outp outn vdd_i 0 nb isampx %ISA%
rload_p outp 0 50 noisy=0
rload_n outn 0 50 noisy=0
.param %COIL%
.control
op
let lna_mw = -1000*i(vdd)*v(vdd)
let isa_mw = -1000*i(vdd_i)*v(vdd_i)
let idn = @m.xlna.xmn_p.msky130_fd_pr__nfet_01v8[id]
let gmidn = @m.xlna.xmn_p.msky130_fd_pr__nfet_01v8[gm]/idn
let gmidp = @m.xlna.xmp_p.msky130_fd_pr__pfet_01v8[gm]/idn
let h1 = @m.xlna.xmn_p.msky130_fd_pr__nfet_01v8[vds]-@m.xlna.xmn_p.msky130_fd_pr__nfet_01v8[vdsat]
let h2 = @m.xlna.xmnc_p.msky130_fd_pr__nfet_01v8[vds]-@m.xlna.xmnc_p.msky130_fd_pr__nfet_01v8[vdsat]
let h3 = @m.xlna.xmpc_p.msky130_fd_pr__pfet_01v8[vds]-@m.xlna.xmpc_p.msky130_fd_pr__pfet_01v8[vdsat]
let h4 = @m.xlna.xmp_p.msky130_fd_pr__pfet_01v8[vds]-@m.xlna.xmp_p.msky130_fd_pr__pfet_01v8[vdsat]
let hmin = 1000*min(min(h1,h2),min(h3,h4))
let hi1 = @m.xisa.xmn_p.msky130_fd_pr__nfet_01v8[vds]-@m.xisa.xmn_p.msky130_fd_pr__nfet_01v8[vdsat]
let hi2 = @m.xisa.xmnc_p.msky130_fd_pr__nfet_01v8[vds]-@m.xisa.xmnc_p.msky130_fd_pr__nfet_01v8[vdsat]
let hi3 = @m.xisa.xmpc_p.msky130_fd_pr__pfet_01v8[vds]-@m.xisa.xmpc_p.msky130_fd_pr__pfet_01v8[vdsat]
let hi4 = @m.xisa.xmp_p.msky130_fd_pr__pfet_01v8[vds]-@m.xisa.xmp_p.msky130_fd_pr__pfet_01v8[vdsat]
let himin = 1000*min(min(hi1,hi2),min(hi3,hi4))
let ocm = v(xlna.ocm)
let idma = 1000*idn
echo "lna_mw = $&lna_mw"
echo "isa_mw = $&isa_mw"
echo "idma = $&idma"
echo "gmidn = $&gmidn"
echo "gmidp = $&gmidp"
echo "hmin = $&hmin"
echo "himin = $&himin"
echo "ocm = $&ocm"
ac lin 5 2e9 4e9
let s21 = db(2*(v(outp)-v(outn)))
let s21lna = db(2*(v(lo_p)-v(lo_n)))
let iin = (v(source_p)-v(inp))/50
let zin = (v(inp)-v(inn))/iin
let s11 = db((zin-100)/(zin+100))
let g2 = s21[0]
let g3 = s21[2]
let g4 = s21[4]
let gl2 = s21lna[0]
let gl4 = s21lna[4]
let s11max = vecmax(s11)
let zr = real(zin)
let zi = imag(zin)
print zr zi s11
echo "g2 = $&g2"
echo "g3 = $&g3"
echo "g4 = $&g4"
echo "gl2 = $&gl2"
echo "gl4 = $&gl4"
echo "s11max = $&s11max"
noise v(outp,outn) vin lin 5 2e9 4e9
setplot noise1
let nf = db(inoise_spectrum/sqrt(4*1.380649e-23*290*100))
let nfmax = vecmax(nf)
let nf2 = nf[0]
let nf4 = nf[4]
echo "nfmax = $&nfmax"
echo "nf2 = $&nf2"
echo "nf4 = $&nf4"
.endc
.end

Switch alone, on and off, 3 GHz small signal
* SWITCH ON
* 100 um nfet_01v8 in 20 fingers, gate through 10 kOhm as in the cores
xon_m don gon son 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=15 as=15 pd=11 ps=11
xon_rg gon_drive gon 0 sky130_fd_pr__res_high_po w=0.35 l=9
von_g gon_drive 0 {vdd}
vd_on don 0 dc 0 ac 1
vs_on son 0 dc 0

* SWITCH OFF
xoff_m doff goff soff 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=15 as=15 pd=11 ps=11
xoff_rg goff_drive goff 0 sky130_fd_pr__res_high_po w=0.35 l=9
voff_g goff_drive 0 0
vd_off doff 0 dc 0 ac 1
vs_off soff 0 dc 0

.control
ac lin 3 2e9 4e9
let w = 100
let omega = 2*pi*frequency
* through admittance is the current out of the source terminal
let yds_on = i(vs_on)
let yds_off = i(vs_off)
let yterm_on = -i(vd_on) - i(vs_on)
let yterm_off = -i(vd_off) - i(vs_off)
let ron = real(1/yds_on)*w
let cds = imag(yds_off)/omega/w*1e15
let cterm_on = imag(yterm_on)/omega/w*1e15
let cterm_off = imag(yterm_off)/omega/w*1e15
let ron_3g = ron[1]
let cds_3g = cds[1]
let cterm_on_3g = cterm_on[1]
let cterm_off_3g = cterm_off[1]
echo "switch_ron_ohm_um = $&ron_3g"
echo "switch_cds_ff_per_um = $&cds_3g"
echo "switch_cterm_on_ff_per_um = $&cterm_on_3g"
echo "switch_cterm_off_ff_per_um = $&cterm_off_3g"
.endc
.end

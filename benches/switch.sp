CLUPAS switch alone, on and off, each terminal driven in turn, 2 to 4 GHz small signal
* nfet_01v8 switches at the widths the synthesis spans, drawn as the core generator draws
* them (5 um fingers, junction areas, gate resistor). The drain faces the lattice port and
* the source the MIM. BSIM's charge partition leaves the device asymmetric and
* non-reciprocal even at Vds = 0, so all four admittances are kept.
.param gate=0

.subckt switch_dut d s drive w=100 nf=20 ad=15.22 pd=11.09 lg=9
xm d g s 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf={nf} ad={ad} as={ad} pd={pd} ps={pd}
xrg drive g 0 sky130_fd_pr__res_high_po w=0.35 l={lg}
.ends switch_dut

vgate gate_drive 0 {gate*vdd}

* SWITCHES
xdrain0 drain0_d drain0_s gate_drive switch_dut w=20 nf=4 ad=3.62 pd=6.45 lg=9
vdrain0_d drain0_d 0 dc 0 ac 1
vdrain0_s drain0_s 0 dc 0
xsource0 source0_d source0_s gate_drive switch_dut w=20 nf=4 ad=3.62 pd=6.45 lg=9
vsource0_d source0_d 0 dc 0
vsource0_s source0_s 0 dc 0 ac 1

xdrain1 drain1_d drain1_s gate_drive switch_dut w=30 nf=6 ad=5.07 pd=7.03 lg=9
vdrain1_d drain1_d 0 dc 0 ac 1
vdrain1_s drain1_s 0 dc 0
xsource1 source1_d source1_s gate_drive switch_dut w=30 nf=6 ad=5.07 pd=7.03 lg=9
vsource1_d source1_d 0 dc 0
vsource1_s source1_s 0 dc 0 ac 1

xdrain2 drain2_d drain2_s gate_drive switch_dut w=50 nf=10 ad=7.97 pd=8.19 lg=9
vdrain2_d drain2_d 0 dc 0 ac 1
vdrain2_s drain2_s 0 dc 0
xsource2 source2_d source2_s gate_drive switch_dut w=50 nf=10 ad=7.97 pd=8.19 lg=9
vsource2_d source2_d 0 dc 0
vsource2_s source2_s 0 dc 0 ac 1

xdrain3 drain3_d drain3_s gate_drive switch_dut w=75 nf=15 ad=11.6 pd=9.64 lg=9
vdrain3_d drain3_d 0 dc 0 ac 1
vdrain3_s drain3_s 0 dc 0
xsource3 source3_d source3_s gate_drive switch_dut w=75 nf=15 ad=11.6 pd=9.64 lg=9
vsource3_d source3_d 0 dc 0
vsource3_s source3_s 0 dc 0 ac 1

xdrain4 drain4_d drain4_s gate_drive switch_dut w=100 nf=20 ad=15.22 pd=11.09 lg=9
vdrain4_d drain4_d 0 dc 0 ac 1
vdrain4_s drain4_s 0 dc 0
xsource4 source4_d source4_s gate_drive switch_dut w=100 nf=20 ad=15.22 pd=11.09 lg=9
vsource4_d source4_d 0 dc 0
vsource4_s source4_s 0 dc 0 ac 1

xdrain5 drain5_d drain5_s gate_drive switch_dut w=150 nf=30 ad=22.47 pd=13.99 lg=9
vdrain5_d drain5_d 0 dc 0 ac 1
vdrain5_s drain5_s 0 dc 0
xsource5 source5_d source5_s gate_drive switch_dut w=150 nf=30 ad=22.47 pd=13.99 lg=9
vsource5_d source5_d 0 dc 0
vsource5_s source5_s 0 dc 0 ac 1

xdrain6 drain6_d drain6_s gate_drive switch_dut w=200 nf=40 ad=29.72 pd=16.89 lg=9
vdrain6_d drain6_d 0 dc 0 ac 1
vdrain6_s drain6_s 0 dc 0
xsource6 source6_d source6_s gate_drive switch_dut w=200 nf=40 ad=29.72 pd=16.89 lg=9
vsource6_d source6_d 0 dc 0
vsource6_s source6_s 0 dc 0 ac 1

xdrain7 drain7_d drain7_s gate_drive switch_dut w=300 nf=60 ad=44.22 pd=22.69 lg=9
vdrain7_d drain7_d 0 dc 0 ac 1
vdrain7_s drain7_s 0 dc 0
xsource7 source7_d source7_s gate_drive switch_dut w=300 nf=60 ad=44.22 pd=22.69 lg=9
vsource7_d source7_d 0 dc 0
vsource7_s source7_s 0 dc 0 ac 1

xdrain8 drain8_d drain8_s gate_drive switch_dut w=400 nf=80 ad=58.72 pd=28.49 lg=9
vdrain8_d drain8_d 0 dc 0 ac 1
vdrain8_s drain8_s 0 dc 0
xsource8 source8_d source8_s gate_drive switch_dut w=400 nf=80 ad=58.72 pd=28.49 lg=9
vsource8_d source8_d 0 dc 0
vsource8_s source8_s 0 dc 0 ac 1

xdrain9 drain9_d drain9_s gate_drive switch_dut w=520 nf=104 ad=76.12 pd=35.45 lg=9
vdrain9_d drain9_d 0 dc 0 ac 1
vdrain9_s drain9_s 0 dc 0
xsource9 source9_d source9_s gate_drive switch_dut w=520 nf=104 ad=76.12 pd=35.45 lg=9
vsource9_d source9_d 0 dc 0
vsource9_s source9_s 0 dc 0 ac 1

xdrain10 drain10_d drain10_s gate_drive switch_dut w=600 nf=120 ad=87.72 pd=40.09 lg=7.7
vdrain10_d drain10_d 0 dc 0 ac 1
vdrain10_s drain10_s 0 dc 0
xsource10 source10_d source10_s gate_drive switch_dut w=600 nf=120 ad=87.72 pd=40.09 lg=7.7
vsource10_d source10_d 0 dc 0
vsource10_s source10_s 0 dc 0 ac 1

.control
foreach state 0 1
  alterparam gate = $state
  reset
  ac lin 11 2e9 4e9
  * current into each terminal is minus the source's current; the post script takes each
  * width's four currents in the order drain-driven (d, s), source-driven (d, s)
  wrdata switch_state$state i(vdrain0_d) i(vdrain0_s) i(vsource0_d) i(vsource0_s) i(vdrain1_d) i(vdrain1_s) i(vsource1_d) i(vsource1_s) i(vdrain2_d) i(vdrain2_s) i(vsource2_d) i(vsource2_s) i(vdrain3_d) i(vdrain3_s) i(vsource3_d) i(vsource3_s) i(vdrain4_d) i(vdrain4_s) i(vsource4_d) i(vsource4_s) i(vdrain5_d) i(vdrain5_s) i(vsource5_d) i(vsource5_s) i(vdrain6_d) i(vdrain6_s) i(vsource6_d) i(vsource6_s) i(vdrain7_d) i(vdrain7_s) i(vsource7_d) i(vsource7_s) i(vdrain8_d) i(vdrain8_s) i(vsource8_d) i(vsource8_s) i(vdrain9_d) i(vdrain9_s) i(vsource9_d) i(vsource9_s) i(vdrain10_d) i(vdrain10_s) i(vsource10_d) i(vsource10_s)
  destroy all
end
.endc
.end

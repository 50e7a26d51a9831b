CLUPAS switch alone, on and off, each terminal driven in turn, 2 to 4 GHz small signal
* nfet_01v8 switches at the widths the synthesis spans, drawn as the core generator draws
* them (5 um fingers, gate resistor) and simulated as the extraction gives them: one device a
* finger, with the junctions that Magic gives each finger (clupas.cores.finger_junctions).
* One device with nf fingers would share one body resistor network among them all, and at
* 3 GHz it shows about 15 times the off-state loss of its separate fingers.
* The drain faces the lattice port and the source the MIM. BSIM's charge partition leaves
* each device non-reciprocal even at Vds = 0, so all four admittances are kept; as drawn,
* fingers alternate, floor(nf/2) with their drain on the port.
.param gate=0

* strips 0 to fingers: even ones on the port (d), odd ones on the inner node (s); each strip
* between two fingers gives half of its 0.33 um to each, the outer strips (0.31 um) go whole
.subckt switch_dut d s drive width=100 fingers=20 lg=9 odd={fingers-2*floor(fingers/2)}
+ fw={width/fingers} half_a={0.165*width/fingers} half_p={width/fingers+0.33}
+ outer_a={0.31*width/fingers} outer_p={2*width/fingers+0.62}
* the first finger, its drain on the first outer strip
xfirst d g s 0 sky130_fd_pr__nfet_01v8 w={fw} l=0.15 ad={outer_a} as={half_a} pd={outer_p} ps={half_p}
* the last finger, drain on the inner node; the last outer strip is on the port for an even
* count and on the inner node for an odd one
xlast s g d 0 sky130_fd_pr__nfet_01v8 w={fw} l=0.15 ad={odd*outer_a+(1-odd)*half_a}
+ as={(1-odd)*outer_a+odd*half_a} pd={odd*outer_p+(1-odd)*half_p} ps={(1-odd)*outer_p+odd*half_p}
* the fingers between, half of them each way round
xforward d g s 0 sky130_fd_pr__nfet_01v8 w={fw} l=0.15 ad={half_a} as={half_a} pd={half_p} ps={half_p}
+ m={floor(fingers/2)-1}
xreverse s g d 0 sky130_fd_pr__nfet_01v8 w={fw} l=0.15 ad={half_a} as={half_a} pd={half_p} ps={half_p}
+ m={fingers-floor(fingers/2)-1}
xrg drive g 0 sky130_fd_pr__res_high_po w=0.35 l={lg}
.ends switch_dut

vgate gate_drive 0 {gate*vdd}

* SWITCHES
xdrain0 drain0_d drain0_s gate_drive switch_dut width=20 fingers=4 lg=9
vdrain0_d drain0_d 0 dc 0 ac 1
vdrain0_s drain0_s 0 dc 0
xsource0 source0_d source0_s gate_drive switch_dut width=20 fingers=4 lg=9
vsource0_d source0_d 0 dc 0
vsource0_s source0_s 0 dc 0 ac 1

xdrain1 drain1_d drain1_s gate_drive switch_dut width=30 fingers=6 lg=9
vdrain1_d drain1_d 0 dc 0 ac 1
vdrain1_s drain1_s 0 dc 0
xsource1 source1_d source1_s gate_drive switch_dut width=30 fingers=6 lg=9
vsource1_d source1_d 0 dc 0
vsource1_s source1_s 0 dc 0 ac 1

xdrain2 drain2_d drain2_s gate_drive switch_dut width=50 fingers=10 lg=9
vdrain2_d drain2_d 0 dc 0 ac 1
vdrain2_s drain2_s 0 dc 0
xsource2 source2_d source2_s gate_drive switch_dut width=50 fingers=10 lg=9
vsource2_d source2_d 0 dc 0
vsource2_s source2_s 0 dc 0 ac 1

xdrain3 drain3_d drain3_s gate_drive switch_dut width=75 fingers=15 lg=9
vdrain3_d drain3_d 0 dc 0 ac 1
vdrain3_s drain3_s 0 dc 0
xsource3 source3_d source3_s gate_drive switch_dut width=75 fingers=15 lg=9
vsource3_d source3_d 0 dc 0
vsource3_s source3_s 0 dc 0 ac 1

xdrain4 drain4_d drain4_s gate_drive switch_dut width=100 fingers=20 lg=9
vdrain4_d drain4_d 0 dc 0 ac 1
vdrain4_s drain4_s 0 dc 0
xsource4 source4_d source4_s gate_drive switch_dut width=100 fingers=20 lg=9
vsource4_d source4_d 0 dc 0
vsource4_s source4_s 0 dc 0 ac 1

xdrain5 drain5_d drain5_s gate_drive switch_dut width=150 fingers=30 lg=9
vdrain5_d drain5_d 0 dc 0 ac 1
vdrain5_s drain5_s 0 dc 0
xsource5 source5_d source5_s gate_drive switch_dut width=150 fingers=30 lg=9
vsource5_d source5_d 0 dc 0
vsource5_s source5_s 0 dc 0 ac 1

xdrain6 drain6_d drain6_s gate_drive switch_dut width=200 fingers=40 lg=9
vdrain6_d drain6_d 0 dc 0 ac 1
vdrain6_s drain6_s 0 dc 0
xsource6 source6_d source6_s gate_drive switch_dut width=200 fingers=40 lg=9
vsource6_d source6_d 0 dc 0
vsource6_s source6_s 0 dc 0 ac 1

xdrain7 drain7_d drain7_s gate_drive switch_dut width=300 fingers=60 lg=9
vdrain7_d drain7_d 0 dc 0 ac 1
vdrain7_s drain7_s 0 dc 0
xsource7 source7_d source7_s gate_drive switch_dut width=300 fingers=60 lg=9
vsource7_d source7_d 0 dc 0
vsource7_s source7_s 0 dc 0 ac 1

xdrain8 drain8_d drain8_s gate_drive switch_dut width=400 fingers=80 lg=9
vdrain8_d drain8_d 0 dc 0 ac 1
vdrain8_s drain8_s 0 dc 0
xsource8 source8_d source8_s gate_drive switch_dut width=400 fingers=80 lg=9
vsource8_d source8_d 0 dc 0
vsource8_s source8_s 0 dc 0 ac 1

xdrain9 drain9_d drain9_s gate_drive switch_dut width=520 fingers=104 lg=9
vdrain9_d drain9_d 0 dc 0 ac 1
vdrain9_s drain9_s 0 dc 0
xsource9 source9_d source9_s gate_drive switch_dut width=520 fingers=104 lg=9
vsource9_d source9_d 0 dc 0
vsource9_s source9_s 0 dc 0 ac 1

xdrain10 drain10_d drain10_s gate_drive switch_dut width=600 fingers=120 lg=7.7
vdrain10_d drain10_d 0 dc 0 ac 1
vdrain10_s drain10_s 0 dc 0
xsource10 source10_d source10_s gate_drive switch_dut width=600 fingers=120 lg=7.7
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

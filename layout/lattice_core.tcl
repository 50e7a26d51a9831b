# The P half lies left of the axis x = 0 and the N half is its mirror image, in um.

# HELPERS
proc um {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# each drawn shape and its mirror image, with s = +1 for P and -1 for N
proc mrect {layer s x1 y1 x2 y2} {
    rect $layer [expr {$s * $x1}] $y1 [expr {$s * $x2}] $y2
}

# a via field with both metals around it
array set VIA_METALS {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
array set VIA_MARGIN {via1 0.1 via2 0.1 via3 0.1 via4 0.35}
proc via {type s x1 y1 x2 y2 {xgrow ""}} {
    set grow $::VIA_MARGIN($type)
    if {$xgrow eq ""} { set xgrow $grow }
    set left [expr {min($x1, $x2) - $xgrow}]
    set right [expr {max($x1, $x2) + $xgrow}]
    foreach metal $::VIA_METALS($type) {
        mrect $metal $s $left [expr {min($y1, $y2) - $grow}] $right [expr {max($y1, $y2) + $grow}]
    }
    mrect $type $s $x1 $y1 $x2 $y2
}

proc mcon {s x1 y1 x2 y2} {
    mrect li $s $x1 $y1 $x2 $y2
    mrect mcon $s $x1 $y1 $x2 $y2
    mrect m1 $s [expr {min($x1, $x2) - 0.06}] [expr {min($y1, $y2) - 0.06}] \
        [expr {max($x1, $x2) + 0.06}] [expr {max($y1, $y2) + 0.06}]
}

# place a generated device with its centre at (s x, y), flipped in the N half
# Each device is made once with gencell_makecell and placed with getcell, because
# magic::gencell leaves a stray copy when it places a second device of the same size.
set made [dict create]
proc place {device name s x y args} {
    set key [list $device {*}$args]
    if {![dict exists $::made $key]} {
        dict set ::made $key [magic::gencell_makecell sky130::$device {*}$args]
    }
    box 0 0 0 0
    select clear
    getcell [dict get $::made $key]
    identify $name
    select cell $name
    if {$s < 0} { sideways }
    select cell $name
    set x [expr {$s * $x}]
    set bbox [box values]
    set dx [expr {[um $x] - ([lindex $bbox 0] + [lindex $bbox 2]) / 2}]
    set dy [expr {[um $y] - ([lindex $bbox 1] + [lindex $bbox 3]) / 2}]
    if {$dx >= 0} { move e ${dx}i } else { move w [expr {-$dx}]i }
    if {$dy >= 0} { move n ${dy}i } else { move s [expr {-$dy}]i }
    select cell $name
    set bbox [box values]
    if {abs(([lindex $bbox 0] + [lindex $bbox 2]) / 2 - [um $x]) > 1 ||
        abs(([lindex $bbox 1] + [lindex $bbox 3]) / 2 - [um $y]) > 1} {
        error "$name landed at $bbox"
    }
    select clear
}

proc label_at {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

set straps {}
# straps as drawn in the P half, read back by python3 -m clupas.layout straps
proc strap {arm piece length width layer} {
    if {$::s < 0} { return }
    lappend ::straps [list $arm $piece $length $width $layer]
}

# DEVICE GEOMETRY
# offsets from the kit's generators (magic 8.3, sky130A), relative to the device centre
set PITCH 0.48              ;# finger pitch at l = 0.15
proc ring_x {nf} { return [expr {$nf / 2.0 * $::PITCH + 0.655}] }   ;# outer edge of the tap ring
proc ring_y {fw} { return [expr {$fw / 2.0 + 0.87}] }
proc strip_x {nf k} { return [expr {($k - $nf / 2.0) * $::PITCH}] }
proc finger_x {nf j} { return [expr {($j - ($nf - 1) / 2.0) * $::PITCH}] }

# gate pads alternate: even fingers below, odd fingers above
proc gate_bars {s cx cy nf fw low high join} {
    set first [expr {$cx + [finger_x $nf 0] - 0.145}]
    foreach sign {1 -1} {
        set y1 [expr {$cy + $sign * ($fw / 2.0 + $low)}]
        set y2 [expr {$cy + $sign * ($fw / 2.0 + $high)}]
        mrect m1 $s $first $y1 $join $y2
    }
    mrect m1 $s [expr {$join - 0.4}] [expr {$cy - $fw / 2.0 - $high}] \
        $join [expr {$cy + $fw / 2.0 + $high}]
}

# switch: drains (even strips) to an m2/m3 bus on the lower half, sources (odd strips)
# to one on the upper half; the gate bars join at the end towards the axis
proc nswitch {s name cx cy nf fw} {
    place sky130_fd_pr__nfet_01v8 $name $s $cx $cy \
        w $fw l 0.15 nf $nf guard 1
    set half [expr {$fw / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + [strip_x $nf $k]}]
        if {$k % 2 == 0} {
            via via1 $s [expr {$x - 0.13}] [expr {$cy - $half + 0.3}] [expr {$x + 0.13}] [expr {$cy - $half + 1.1}] 0
        } else {
            via via1 $s [expr {$x - 0.13}] [expr {$cy + $half - 1.1}] [expr {$x + 0.13}] [expr {$cy + $half - 0.3}] 0
        }
    }
    set left [expr {$cx + [strip_x $nf 0] - 0.3}]
    set right [expr {$cx + [strip_x $nf $nf] + 0.3}]
    foreach sign {-1 1} {
        set outer [expr {$cy + $sign * ($half - 0.15)}]
        set inner [expr {$cy + $sign * 0.3}]
        mrect m2 $s $left $outer $right $inner
        mrect m3 $s $left $outer $right $inner
        via via2 $s [expr {$left + 0.1}] [expr {$cy + $sign * ($half - 1.35)}] \
            [expr {$right - 0.1}] [expr {$cy + $sign * 0.45}]
    }
    # tap ring to VSS on the outer end
    set ring [expr {$cx - [ring_x $nf]}]
    mcon $s $ring [expr {$cy - $half}] [expr {$ring + 0.17}] [expr {$cy + $half}]
    return [list $left $right]
}

# inverter: NMOS below, PMOS above, input on the left, output on an m2 line up the middle
proc inverter {name xi yn yp fwn fwp top} {
    place sky130_fd_pr__nfet_01v8 ${name}_n 1 $xi $yn w $fwn l 0.15 nf 2 guard 1
    place sky130_fd_pr__pfet_01v8 ${name}_p 1 $xi $yp w $fwp l 0.15 nf 2 guard 1
    set ring [ring_x 2]
    foreach {cy fw low high} [list $yn $fwn 0.16 0.39 $yp $fwp 0.205 0.435] {
        # sources to the tap ring
        rect li [expr {$xi - $ring}] [expr {$cy - 0.3}] [expr {$xi + [strip_x 2 0] + 0.085}] [expr {$cy + 0.3}]
        rect li [expr {$xi + [strip_x 2 2] - 0.085}] [expr {$cy - 0.3}] [expr {$xi + $ring}] [expr {$cy + 0.3}]
        via via1 1 [expr {$xi - 0.13}] [expr {$cy - 0.4}] [expr {$xi + 0.13}] [expr {$cy + 0.4}] 0
        foreach sign {1 -1} {
            rect m1 [expr {$xi - 1.75}] [expr {$cy + $sign * ($fw / 2.0 + $low)}] \
                [expr {$xi + 0.385}] [expr {$cy + $sign * ($fw / 2.0 + $high)}]
        }
    }
    rect m1 [expr {$xi - 1.75}] [expr {$yn - $fwn / 2.0 - 0.39}] [expr {$xi - 1.45}] [expr {$yp + $fwp / 2.0 + 0.435}]
    rect m2 [expr {$xi - 0.2}] [expr {$yn - 0.5}] [expr {$xi + 0.2}] $top

    # taps: NMOS ring down to the VSS rail, PMOS ring up to the VDD line
    set bottom [expr {$yn - $fwn / 2.0 - 0.87}]
    mcon 1 [expr {$xi + 0.55}] $bottom [expr {$xi + 0.95}] [expr {$bottom + 0.17}]
    rect m1 [expr {$xi + 0.49}] 0.5 [expr {$xi + 1.01}] [expr {$bottom + 0.2}]
    via via1 1 [expr {$xi + 0.55}] 0.5 [expr {$xi + 0.95}] 0.9
    set ptop [expr {$yp + $fwp / 2.0 + 0.915}]
    mcon 1 [expr {$xi + 0.55}] [expr {$ptop - 0.17}] [expr {$xi + 0.95}] $ptop
    rect m1 [expr {$xi + 0.49}] [expr {$ptop - 0.2}] [expr {$xi + 1.01}] [expr {$::y_vdd + 0.5}]
    via via1 1 [expr {$xi + 0.6}] [expr {$ptop + 0.3}] [expr {$xi + 0.9}] [expr {$ptop + 0.6}]
    rect m2 [expr {$xi + 0.5}] [expr {$ptop + 0.2}] [expr {$xi + 1.0}] [expr {$::y_vdd + 0.6}]
    via via2 1 [expr {$xi + 0.6}] [expr {$::y_vdd + 0.1}] [expr {$xi + 0.9}] [expr {$::y_vdd + 0.4}]
}

# poly resistor, centre (s x, y); returns the y of its two terminal pads (bottom, top)
proc resistor {s name x y length} {
    place sky130_fd_pr__res_high_po_0p35 $name $s $x $y l $length guard 1
    return [list [expr {$y - $length / 2.0 - 2.05}] [expr {$y + $length / 2.0 + 2.05}]]
}
proc res_half {length} { return [expr {$length / 2.0 + 2.73}] }   ;# centre to outer ring edge

# MIM square centred at (s x, y); in the P frame the capm is offset 0.73 to the left
proc mim {s name x y side} {
    place sky130_fd_pr__cap_mim_m3_1 $name $s $x $y w $side l $side
}
proc mim_half {side} { return [expr {$side / 2.0 + 0.93}] }      ;# half width of its metal3

# FLOOR PLAN
set A 6.5                  ;# half width of the axis column
set W $wire                ;# cross-arm wires
set x_rs -1.1
set x_rc -3.3
set x_dc -5.5
set x_inv 2.6
set fw_max [expr {max($fw_series, $fw_cross)}]

set y_rail 0.3
set y_n [expr {1.1 + 1.0 + [ring_y $inv_n_fw]}]
set y_p [expr {$y_n + [ring_y $inv_n_fw] + 1.6 + $inv_p_fw / 2.0 + 1.095}]
set y_link [expr {$y_n + [ring_y $inv_n_fw] + 0.5}]
set y_vdd [expr {$y_p + $inv_p_fw / 2.0 + 1.7}]
set y_bs [expr {$y_vdd + 1.6}]
set y_bn [expr {$y_bs + 1.2}]
set res_top [expr {$y_bn + 1.5 + 2 * [res_half [expr {max($rg_series_l, $rg_cross_l)}]]}]
set y_gc [expr {$res_top + 0.8}]
set y_gs [expr {$y_gc + 1.2}]
set y_dc [expr {1.9 + [res_half $rdc_l]}]
set y_sw [expr {max($y_gs + 1.0 + [ring_y $fw_max], $y_dc + $rdc_l / 2.0 + 2.05 + $fw_max / 2.0)}]
set y1 [expr {$y_sw + [ring_y $fw_max] + 1.0}]
set y2 [expr {$y1 + $W + 1.0}]
set y_channel $y2
if {$equal_arms} {
    set y3 [expr {$y2 + $W + 1.0}]
    set y4 [expr {$y3 + $W + 1.0}]
    set y_channel $y4
}
set y_mim [expr {$y_channel + $W + 1.8}]   ;# capm.11 keeps other nets 1.34 away from a MIM

# MIM row, P half from the axis out: Cy of the N arm, Cx of the P arm, dummy
set x [expr {-$A - 0.3}]
set cy_units {}
for {set i 0} {$i < $cy_count} {incr i} {
    lappend cy_units [expr {$x - [mim_half $cy_side]}]
    set x [expr {$x - 2 * [mim_half $cy_side] - 1.5}]
}
set cy_outer [expr {$x + 1.5}]
set x [expr {$x - 0.5}]
set cx_inner $x
set cx_units {}
for {set i 0} {$i < $cx_count} {incr i} {
    lappend cx_units [expr {$x - [mim_half $cx_side]}]
    set x [expr {$x - 2 * [mim_half $cx_side] - 1.5}]
}
set cx_outer [expr {$x + 1.5}]
set x_dummy [expr {$x - [mim_half $cx_side]}]
set dummy_outer [expr {$x - 2 * [mim_half $cx_side]}]
set side_max [expr {max($cx_side, $cy_side)}]
set cx_units_mean [expr {([lindex $cx_units 0] + [lindex $cx_units end]) / 2.0}]
set y_bus [expr {$y_mim + $side_max + 0.4 + 1.0}]
set y_top [expr {$y_bus + 6.0}]

# switches: cross next to the axis, series below its MIMs
set x_c [expr {-($A + $W + 2.5 + [ring_x $nf_cross])}]
set x_s [expr {min($x_c - [ring_x $nf_cross] - 3.5, $cx_inner - 0.5) - [ring_x $nf_series]}]
set x_edge [expr {min($dummy_outer, $x_s - [ring_x $nf_series]) - 2.0}]
# pads at the centroids of what they feed: switch width on the A side, capacitance on the B side
set x_apad [expr {($nf_series * $fw_series * $x_s + $nf_cross * $fw_cross * $x_c) /
                  ($nf_series * $fw_series + $nf_cross * $fw_cross)}]
set moment 0.0
set weight 0.0
foreach units [list $cx_units $cy_units] side [list $cx_side $cy_side] {
    foreach x $units {
        set moment [expr {$moment + $side * $side * $x}]
        set weight [expr {$weight + $side * $side}]
    }
}
set x_bpad [expr {$moment / $weight}]
proc mean_distance {units x} {
    set total 0.0
    foreach unit $units { set total [expr {$total + abs($unit - $x)}] }
    return [expr {$total / [llength $units]}]
}

# DRAWING
# a top cell left from an earlier run would be loaded and drawn over
file delete -force ${cell}_core.mag
load ${cell}_core -force
snap internal
set strip_rows {}

foreach s {1 -1} arm {p n} {
    # switches and their gates
    set series [nswitch $s xsw_s$arm $x_s $y_sw $nf_series $fw_series]
    set cross [nswitch $s xsw_c$arm $x_c $y_sw $nf_cross $fw_cross]
    set join_s [expr {$x_s + [ring_x $nf_series] + 1.0}]
    set join_c [expr {$x_c + [ring_x $nf_cross] + 1.0}]
    gate_bars $s $x_s $y_sw $nf_series $fw_series 0.16 0.39 $join_s
    gate_bars $s $x_c $y_sw $nf_cross $fw_cross 0.16 0.39 $join_c

    # tap rings down to the rail
    foreach cx [list $x_s $x_c] nf [list $nf_series $nf_cross] {
        set ring [expr {$cx - [ring_x $nf]}]
        mrect m1 $s [expr {$ring - 0.06}] 0.5 [expr {$ring + 0.23}] $y_sw
        via via1 $s [expr {$ring - 0.05}] 0.5 [expr {$ring + 0.22}] 0.9 0.01
    }

    # gate resistors on the axis, tops level
    set ends_s [resistor $s xrg_s$arm $x_rs [expr {$res_top - [res_half $rg_series_l]}] $rg_series_l]
    set ends_c [resistor $s xrg_c$arm $x_rc [expr {$res_top - [res_half $rg_cross_l]}] $rg_cross_l]
    mrect m1 $s [expr {$join_c - 0.4}] $y_gc $join_c $y_sw
    via via1 $s [expr {$join_c - 0.37}] $y_gc [expr {$join_c - 0.03}] [expr {$y_gc + 0.4}] 0.03
    mrect m2 $s [expr {$join_c - 0.4}] [expr {$y_gc - 0.1}] [expr {$x_rc + 0.1}] [expr {$y_gc + 0.5}]
    mrect m1 $s [expr {$x_rc - 0.18}] [lindex $ends_c 1] [expr {$x_rc + 0.18}] [expr {$y_gc + 0.5}]
    via via1 $s [expr {$x_rc - 0.13}] $y_gc [expr {$x_rc + 0.13}] [expr {$y_gc + 0.4}] 0.05
    mrect m1 $s [expr {$join_s - 0.4}] $y_gs $join_s $y_sw
    via via1 $s [expr {$join_s - 0.37}] $y_gs [expr {$join_s - 0.03}] [expr {$y_gs + 0.4}] 0.03
    mrect m2 $s [expr {$join_s - 0.4}] [expr {$y_gs - 0.1}] [expr {$x_rs + 0.2}] [expr {$y_gs + 0.5}]
    mrect m1 $s [expr {$x_rs - 0.18}] [lindex $ends_s 1] [expr {$x_rs + 0.18}] [expr {$y_gs + 0.5}]
    via via1 $s [expr {$x_rs - 0.13}] $y_gs [expr {$x_rs + 0.13}] [expr {$y_gs + 0.4}] 0.05

    # bit lines to the bottom ends of the gate resistors
    mrect m1 $s [expr {$x_rs - 0.18}] [expr {$y_bs - 0.1}] [expr {$x_rs + 0.18}] [lindex $ends_s 0]
    via via1 $s [expr {$x_rs - 0.13}] [expr {$y_bs + 0.05}] [expr {$x_rs + 0.13}] [expr {$y_bs + 0.45}] 0.05
    mrect m1 $s [expr {$x_rc - 0.18}] [expr {$y_bn - 0.1}] [expr {$x_rc + 0.18}] [lindex $ends_c 0]
    via via1 $s [expr {$x_rc - 0.13}] [expr {$y_bn + 0.05}] [expr {$x_rc + 0.13}] [expr {$y_bn + 0.45}] 0.05

    # dc return from the A port to VSS, its ring tapped under its bottom end
    set ends_dc [resistor $s xrdc_$arm $x_dc $y_dc $rdc_l]
    set ring_bottom [expr {$y_dc - [res_half $rdc_l]}]
    mcon $s [expr {$x_dc - 0.085}] $ring_bottom [expr {$x_dc + 0.085}] [expr {$ring_bottom + 0.17}]
    mrect m1 $s [expr {$x_dc - 0.18}] 0.5 [expr {$x_dc + 0.18}] [lindex $ends_dc 0]
    via via1 $s [expr {$x_dc - 0.13}] 0.5 [expr {$x_dc + 0.13}] 0.9 0.05
    set y_drain [expr {$y_sw - $fw_cross / 2.0 + 0.5}]
    mrect m1 $s [expr {$x_dc - 0.18}] [lindex $ends_dc 1] [expr {$x_dc + 0.18}] [expr {$y_drain + 0.5}]
    via via1 $s [expr {$x_dc - 0.13}] $y_drain [expr {$x_dc + 0.13}] [expr {$y_drain + 0.4}] 0.05
    via via2 $s [expr {$x_dc - 0.15}] [expr {$y_drain + 0.5}] [expr {$x_dc + 0.15}] [expr {$y_drain + 0.8}]

    # resistor rings joined in li, through the gaps between them
    set lower [expr {max(1.9, $res_top - 2 * [res_half $rg_series_l], $res_top - 2 * [res_half $rg_cross_l])}]
    set upper [expr {min($res_top, $y_dc + [res_half $rdc_l])}]
    if {$upper - $lower < 1.5} { error "resistor rings do not overlap" }
    set y_join [expr {($lower + $upper) / 2.0}]
    foreach {a b} [list $x_dc $x_rc $x_rc $x_rs] {
        mrect li $s [expr {$a + 0.65}] [expr {$y_join - 0.5}] [expr {$b - 0.65}] [expr {$y_join + 0.5}]
    }

    # drain bus: one m3 bar through both switches to the A pad strap and the dc return
    mrect m3 $s [lindex $series 0] [expr {$y_sw - $fw_series / 2.0 + 0.15}] \
        [expr {$x_dc + 0.5}] [expr {$y_sw - 0.3}]
    mrect m4 $s [expr {$x_apad - 2.5}] 0 [expr {$x_apad + 2.5}] [expr {$y_sw - 0.3}]
    via via3 $s [expr {$x_apad - 2.3}] [expr {$y_sw - $fw_max / 2.0 + 0.35}] \
        [expr {$x_apad + 2.3}] [expr {$y_sw - 0.5}]
    via via4 $s [expr {$x_apad - 2.2}] 0.6 [expr {$x_apad + 2.2}] 4.8
    set band [expr {$fw_series / 2.0 - 0.45}]
    strap series a_bus [expr {abs($x_s - $x_apad)}] $band m3
    strap cross a_bus [expr {abs($x_c - $x_apad)}] $band m3
    strap series switch_bus [expr {([lindex $series 1] - [lindex $series 0]) / 3.0}] $band m3
    strap cross switch_bus [expr {([lindex $cross 1] - [lindex $cross 0]) / 3.0}] $band m3
    strap port a_lead [expr {$y_sw}] 5.0 m4

    # series arm: riser from the source bus into the Cx slab
    set riser_left [lindex $series 0]
    set riser_right [expr {min([lindex $series 1], $cx_inner)}]
    mrect m3 $s $riser_left [expr {$y_sw + 0.3}] $riser_right [expr {$y_mim + 0.5}]
    strap series riser [expr {$y_mim - $y_sw}] [expr {$riser_right - $riser_left}] m3
    strap series plate [expr {abs($cx_units_mean - ($riser_left + $riser_right) / 2.0)}] \
        [expr {$cx_side + 0.4}] m3
}

# cross arms: each climbs a neck at its switch's inner end, runs across on m1 and m2 at its
# own height and climbs into the Cy squares of the other half, so each has the same length,
# the same vias and one crossing
foreach s {1 -1} arm {p n} yh [list $y1 $y2] {
    set right [expr {$x_c + [strip_x $nf_cross $nf_cross] + 0.3}]
    mrect m3 $s [expr {$right - $W}] [expr {$y_sw + 0.3}] $right [expr {$yh + $W}]
    via via2 $s [expr {$right - $W + 0.2}] [expr {$yh + 0.2}] [expr {$right - 0.2}] [expr {$yh + $W - 0.2}]
    mrect m2 $s [expr {$right - $W}] $yh [expr {$A + 0.5 + $W}] [expr {$yh + $W}]
    via via1 $s [expr {$right - $W + 0.2}] [expr {$yh + 0.2}] [expr {$A + 0.3 + $W}] [expr {$yh + $W - 0.2}]
    via via2 $s [expr {$A + 0.7}] [expr {$yh + 0.2}] [expr {$A + 0.3 + $W}] [expr {$yh + $W - 0.2}]
    mrect m3 $s [expr {$A + 0.5}] $yh [expr {$A + 0.5 + $W}] [expr {$y_mim + 0.5}]
    strap cross neck_$arm [expr {$yh - $y_sw}] $W m3
    strap cross run_$arm [expr {$A + 0.5 + $W - $right}] $W m1m2
    strap cross rise_$arm [expr {$y_mim - $yh}] $W m3
}

# SERIES DUMMY CROSSOVER
# Where the arms must be equal, each series arm gets a dead-end run and riser in a second
# channel above the cross arms', the N run below the P run, so the order of the four runs
# (cp, cn, sn, sp) maps onto itself when series and cross swap. The dead risers stand between
# the axis and the cross risers, and the N riser climbs across the P run.
# The series runs are longer than the cross runs, so they are metal2 alone with metal1 only
# under the dead riser end, and the P riser reaches 1.7 down over the N run to bring the
# coupling between the series nodes up to the cross arms'. Both trims were set from the
# extraction (lattice core layout note, "Equal arms in lat180").
if {$equal_arms} {
    set dead_end [expr {$A - 1.0}]
    set dead_top [expr {$y4 + $W + 1.0}]
    foreach s {1 -1} yh [list $y4 $y3] {
        set start [expr {$x_s + [strip_x $nf_series 0] - 0.3}]
        set riser_right [expr {min($x_s + [strip_x $nf_series $nf_series] + 0.3, $cx_inner)}]
        mrect m2 $s $start $yh $dead_end [expr {$yh + $W}]
        via via2 $s [expr {$start + 0.2}] [expr {$yh + 0.2}] [expr {$riser_right - 0.2}] [expr {$yh + $W - 0.2}]
        via via2 $s [expr {$dead_end - $W + 0.2}] [expr {$yh + 0.2}] [expr {$dead_end - 0.2}] [expr {$yh + $W - 0.2}]
        via via1 $s [expr {$dead_end - 2.3}] [expr {$yh + 0.2}] [expr {$dead_end - 0.2}] [expr {$yh + $W - 0.2}]
        set bottom [expr {$s > 0 ? $y3 + $W - 1.7 : $yh}]
        mrect m3 $s [expr {$dead_end - $W}] $bottom $dead_end $dead_top
    }
}

# MIM rows
foreach s {1 -1} arm {p n} {
    set index 0
    foreach x $cy_units {
        mim $s xcy_${arm}[incr index] $x [expr {$y_mim + $cy_side / 2.0 + 0.2}] $cy_side
        mrect m4 $s [expr {$x - $cy_side / 2.0 - 0.23}] [expr {$y_mim + $cy_side - 0.8}] \
            [expr {$x + $cy_side / 2.0 - 1.23}] [expr {$y_bus + 0.1}]
    }
    if {$cy_count > 1} {
        mrect m3 $s $cy_outer $y_mim [lindex $cy_units 0] [expr {$y_mim + $cy_side + 0.4}]
    }
    set index 0
    foreach x $cx_units {
        mim $s xcx_${arm}[incr index] $x [expr {$y_mim + $cx_side / 2.0 + 0.2}] $cx_side
        mrect m4 $s [expr {$x - $cx_side / 2.0 - 0.23}] [expr {$y_mim + $cx_side - 0.8}] \
            [expr {$x + $cx_side / 2.0 - 1.23}] [expr {$y_bus + 0.1}]
    }
    mrect m3 $s $cx_outer $y_mim $cx_inner [expr {$y_mim + $cx_side + 0.4}]

    # dummy square at the row end, both plates to VSS
    mim $s xdummy_$arm $x_dummy [expr {$y_mim + $cx_side / 2.0 + 0.2}] $cx_side
    set plate_top [expr {$y_mim + $cx_side + 0.4}]
    mrect m4 $s [expr {$x_dummy}] [expr {$plate_top - 1.2}] [expr {$x_dummy + $cx_side / 2.0 + 0.91}] [expr {$plate_top + 1.0}]
    mrect m3 $s [expr {$x_edge}] $y_mim $dummy_outer [expr {$y_mim + 3.0}]
    mrect m2 $s $x_edge $y_rail [expr {$x_edge + 1.0}] [expr {$y_mim + 3.0}]
    via via2 $s [expr {$x_edge + 0.2}] [expr {$y_mim + 0.3}] [expr {$x_edge + 0.8}] [expr {$y_mim + 2.7}]

    # top plates to the B pad
    mrect m4 $s $cx_outer $y_bus [expr {-$A - 0.3}] [expr {$y_bus + 6.0}]
    via via4 $s [expr {$x_bpad - 2.2}] [expr {$y_bus + 0.8}] [expr {$x_bpad + 2.2}] [expr {$y_bus + 5.2}]
    strap series b_bus [mean_distance $cx_units $x_bpad] 6.0 m4
    strap cross b_bus [mean_distance $cy_units $x_bpad] 6.0 m4
    strap cross plate [expr {($cy_side + 0.4) / 2.0}] [expr {$cy_side + 0.4}] m3
}

# CONTROL
inverter xinv1 [expr {-$x_inv}] $y_n $y_p $inv_n_fw $inv_p_fw [expr {$y_bn + 0.5}]
inverter xinv2 $x_inv $y_n $y_p $inv_n_fw $inv_p_fw [expr {$y_bs + 0.5}]
rect m2 [expr {-$x_inv - 0.2}] $y_link [expr {$x_inv - 1.45}] [expr {$y_link + 0.4}]
via via1 1 [expr {$x_inv - 1.73}] $y_link [expr {$x_inv - 1.47}] [expr {$y_link + 0.4}] 0.02
rect m2 $x_rc [expr {$y_bn}] [expr {-$x_rc}] [expr {$y_bn + 0.5}]
rect m2 $x_rs [expr {$y_bs}] [expr {$x_inv + 0.2}] [expr {$y_bs + 0.5}]
rect m3 [expr {-$x_inv + 0.5}] $y_vdd [expr {$x_inv + 1.0}] [expr {$y_vdd + 0.5}]
rect m1 [expr {-$x_inv - 1.75}] 0 [expr {-$x_inv - 1.45}] [expr {$y_n}]

# supply rail
rect m2 $x_edge $y_rail [expr {-$x_edge}] 1.1

# PORTS
label_at AP m5 [expr {$x_apad - 2.5}] 0.3 [expr {$x_apad + 2.5}] 5.0
label_at AN m5 [expr {-$x_apad - 2.5}] 0.3 [expr {-$x_apad + 2.5}] 5.0
label_at BP m5 [expr {$x_bpad - 2.5}] [expr {$y_bus + 0.5}] [expr {$x_bpad + 2.5}] [expr {$y_bus + 5.5}]
label_at BN m5 [expr {-$x_bpad - 2.5}] [expr {$y_bus + 0.5}] [expr {-$x_bpad + 2.5}] [expr {$y_bus + 5.5}]
label_at B m1 [expr {-$x_inv - 1.75}] 0 [expr {-$x_inv - 1.45}] 0.3
label_at VDD m3 [expr {-$x_inv + 0.5}] $y_vdd [expr {$x_inv + 1.0}] [expr {$y_vdd + 0.5}]
label_at VSS m2 [expr {$x_edge + 0.1}] $y_rail [expr {-$x_edge - 0.1}] 1.1

# OUTPUT
select top cell
puts "[string toupper $cell]_CORE [box values]"
if {[info exists check]} {
    drc check
    drc catchup
    puts "DRC [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "DRC $why: [llength $boxes] [lrange $boxes 0 2]"
    }
}
set file [open ${cell}_core.straps w]
foreach item $straps { puts $file $item }
close $file
gds write ${cell}_core.gds
writeall force
puts "DRAWN ${cell}_core"
quit -noprompt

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
# straps as drawn and planned in the P half, read back by python3 -m clupas.layout straps
proc strap {kind piece length width layer} {
    if {$::s < 0} { return }
    lappend ::straps [list $kind $piece $length $width $layer]
}

proc mean {values} {
    set total 0.0
    foreach value $values { set total [expr {$total + $value}] }
    return [expr {$total / [llength $values]}]
}

# DEVICE GEOMETRY
# offsets from the kit's generators (magic 8.3, sky130A), relative to the device centre
set PITCH 0.48              ;# finger pitch at l = 0.15
proc ring_x {nf} { return [expr {$nf / 2.0 * $::PITCH + 0.655}] }   ;# outer edge of the tap ring
proc ring_y {fw} { return [expr {$fw / 2.0 + 0.87}] }
proc strip_x {nf k} { return [expr {($k - $nf / 2.0) * $::PITCH}] }
proc finger_x {nf j} { return [expr {($j - ($nf - 1) / 2.0) * $::PITCH}] }

# gate pads alternate: even fingers below, odd fingers above; the join bar reaches up to top
proc gate_bars {s cx cy nf fw low high join top} {
    set first [expr {$cx + [finger_x $nf 0] - 0.145}]
    foreach sign {1 -1} {
        set y1 [expr {$cy + $sign * ($fw / 2.0 + $low)}]
        set y2 [expr {$cy + $sign * ($fw / 2.0 + $high)}]
        mrect m1 $s $first $y1 $join $y2
    }
    mrect m1 $s [expr {$join - 0.4}] [expr {$cy - $fw / 2.0 - $high}] $join \
        [expr {max($top, $cy + $fw / 2.0 + $high)}]
}

# switch: drains (even strips) to an m2/m3 bus on the lower half, sources (odd strips)
# to one on the upper half; the gate bars join at the end towards the axis
# The source half lies under the MIM row, so its via2 stop 0.1 short of the capm (capm.8).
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
    foreach sign {-1 1} reach [list [expr {$half - 1.35}] [expr {min($half - 1.35, 0.95)}]] {
        set outer [expr {$cy + $sign * ($half - 0.15)}]
        set inner [expr {$cy + $sign * 0.3}]
        mrect m2 $s $left $outer $right $inner
        mrect m3 $s $left $outer $right $inner
        via via2 $s [expr {$left + 0.1}] [expr {$cy + $sign * $reach}] \
            [expr {$right - 0.1}] [expr {$cy + $sign * 0.45}]
    }
    # tap ring to VSS on the outer end, down to the rail
    set ring [expr {$cx - [ring_x $nf]}]
    mcon $s $ring [expr {$cy - $half}] [expr {$ring + 0.17}] [expr {$cy + $half}]
    mrect m1 $s [expr {$ring - 0.06}] 0.5 [expr {$ring + 0.23}] $cy
    via via1 $s [expr {$ring - 0.05}] 0.5 [expr {$ring + 0.22}] 0.9 0.01
    return [list $left $right]
}

# inverter: NMOS below, PMOS above, input on the left, output on an m2 line up the middle
# from out_low
proc inverter {name xi yn yp fwn fwp out_low} {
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
    rect m2 [expr {$xi - 0.2}] $out_low [expr {$xi + 0.2}] [expr {$yp + 0.5}]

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

# poly resistor with its ring's bottom edge at y, in the generator of its width;
# returns the y of its two terminal pads' outer ends (bottom, top)
proc res_device {width} {
    return [format "sky130_fd_pr__res_high_po_%sp%02d" [expr {int($width)}] \
        [expr {int(round(($width - int($width)) * 100))}]]
}
proc res_half {length} { return [expr {$length / 2.0 + 2.73}] }   ;# centre to outer ring edge
proc res_side {width} { return [expr {$width / 2.0 + 0.65}] }     ;# centre to outer ring edge
proc resistor {s name x y width length} {
    set centre [expr {$y + [res_half $length]}]
    place [res_device $width] $name $s $x $centre l $length guard 1
    return [list [expr {$centre - $length / 2.0 - 2.05}] [expr {$centre + $length / 2.0 + 2.05}]]
}
# a terminal pad widened for a via1, from its outer end to y
proc pad {s x width end y} {
    set half [expr {max($width / 2.0 - 0.05, 0.18)}]
    mrect m1 $s [expr {$x - $half}] $end [expr {$x + $half}] $y
}
# a ring tapped to VSS at its bottom or top edge, under or over the pad at x
proc ring_tap {s x y} {
    mcon $s [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
}

# MIM square with its capm centred at (s x, y); the generator's metal3 reaches 0.2 past the
# capm on the far side and 1.66 on the near side, where the bottom plate's via3 strip sits
proc mim {s name x y side} {
    place sky130_fd_pr__cap_mim_m3_1 $name $s [expr {$x + 0.73}] $y w $side l $side
}
proc mim_far {side} { return [expr {$side / 2.0 + 0.2}] }
proc mim_near {side} { return [expr {$side / 2.0 + 1.66}] }
proc mim_pitch {side} { return [expr {$side + 3.36}] }

# FLOOR PLAN
# In the P frame a column runs from its slot (the switch node's return and the gate resistor)
# on the axis side, through its switch and MIM row, to its dummy square on the outer side.
# The bit lines run along the bottom under every column, bit_s below bit_n.
set x_inv 2.6
set x_dc [expr {-$u_dc}]
set fw_max [expr {max($fw_series, $fw_cross)}]

set y_rail 0.3
set y_bs 1.6
set y_bn 2.5
set y_sw [expr {3.6 + $fw_max / 2.0}]
set y_mim [expr {$y_sw + 0.9}]
set y_n [expr {1.1 + 1.0 + [ring_y $inv_n_fw]}]
set y_p [expr {$y_n + [ring_y $inv_n_fw] + 1.6 + $inv_p_fw / 2.0 + 1.095}]
set y_link [expr {$y_n + [ring_y $inv_n_fw] + 0.5}]
set y_vdd [expr {$y_p + $inv_p_fw / 2.0 + 1.7}]
set side_max [expr {max($cx_side, $cy_side)}]
set y_top [expr {max($y_mim + $side_max + 2.5, $y_vdd + 1.0,
                     $y_res + 2 * [res_half $rdc_l] + 0.5,
                     $y_res + 2 * [res_half $rg_series_l] + 0.5,
                     $y_res + 2 * [res_half $rg_cross_l] + 0.5,
                     $y_res + 2 * [res_half $rin_series_l] + 0.5,
                     $y_res + 2 * [res_half $rin_cross_l] + 0.5)}]

set columns {}
set u [expr {$u_dc + [res_side 0.35]}]
foreach kind {cross series} tag {y x} {
    set nf [set nf_$kind]
    set side [set c${tag}_side]
    set count [set c${tag}_count]
    set width [set rin_${kind}_w]
    set u_in [expr {$u + $slot_gap + [res_side $width]}]
    set u_gate [expr {$u_in + [res_side $width] + 0.55 + [res_side 0.35]}]
    set spread [expr {($count - 1) / 2.0 * [mim_pitch $side]}]
    set reach_in [expr {max([ring_x $nf] + 1.0, $spread + [mim_near $side])}]
    set reach_out [expr {max([ring_x $nf], $spread + [mim_far $side])}]
    set u_col [expr {$u_gate + [res_side 0.35] + $slot_gap + $reach_in}]
    set u_dummy [expr {$u_col + $reach_out + $dummy_gap + [mim_near $side]}]
    set u [expr {$u_dummy + [mim_far $side]}]
    set squares {}
    for {set i 0} {$i < $count} {incr i} {
        lappend squares [expr {-$u_col + ($i - ($count - 1) / 2.0) * [mim_pitch $side]}]
    }
    dict set columns $kind [dict create x [expr {-$u_col}] x_in [expr {-$u_in}] \
        x_gate [expr {-$u_gate}] x_dummy [expr {-$u_dummy}] squares $squares side $side \
        count $count tag $tag reach_in $reach_in reach_out $reach_out]
}
set x_edge [expr {-$u - 1.0}]

# lattice nodes of the planned joins, at the centroid of MIM area along each bar
proc area {kind} {
    set column [dict get $::columns $kind]
    return [expr {[dict get $column count] * [dict get $column side] ** 2}]
}
set x_s [dict get $columns series x]
set x_c [dict get $columns cross x]
set node_a [expr {([area series] * $x_s + [area cross] * $x_c) / ([area series] + [area cross])}]
set node_b [expr {([area series] * $x_s - [area cross] * $x_c) / ([area series] + [area cross])}]

# DRAWING
# a top cell left from an earlier run would be loaded and drawn over
file delete -force ${cell}_core.mag
load ${cell}_core -force
snap internal

foreach s {1 -1} arm {p n} {
    foreach kind {series cross} {
        set column [dict get $columns $kind]
        set x [dict get $column x]
        set nf [set nf_$kind]
        set fw [set fw_$kind]
        set side [dict get $column side]
        set squares [dict get $column squares]
        set tag [dict get $column tag]
        set name [string index $kind 0]$arm

        # switch and its gate resistor in the slot: bottom pad down to the bit line, top pad
        # across to the gate bars' join
        set ends [nswitch $s xsw_$name $x $y_sw $nf $fw]
        set join [expr {$x + [ring_x $nf] + 1.0}]
        set x_gate [dict get $column x_gate]
        set gate [resistor $s xrg_$name $x_gate $y_res 0.35 [set rg_${kind}_l]]
        set y_jog [lindex $gate 1]
        gate_bars $s $x $y_sw $nf $fw 0.16 0.39 $join $y_jog
        mrect m1 $s [expr {$join - 0.4}] [expr {$y_jog - 0.6}] [expr {$x_gate + 0.18}] $y_jog
        set y_bit [expr {$kind eq "series" ? $y_bs : $y_bn}]
        pad $s $x_gate 0.35 [lindex $gate 0] [expr {$y_bit - 0.05}]
        via via1 $s [expr {$x_gate - 0.13}] [expr {$y_bit + 0.05}] [expr {$x_gate + 0.13}] \
            [expr {$y_bit + 0.45}] 0.05
        set pin_left [expr {$x - [ring_x $nf]}]
        set pin_right [expr {$x + [ring_x $nf]}]
        set drain_top [expr {$y_sw - 0.3}]
        mrect m4 $s $pin_left 0 $pin_right $drain_top
        mrect m5 $s $pin_left 0 $pin_right $drain_top
        via via3 $s [expr {[lindex $ends 0] + 0.2}] [expr {$y_sw - $fw / 2.0 + 0.35}] \
            [expr {[lindex $ends 1] - 0.2}] [expr {$y_sw - 0.5}]
        set via4_top [expr {$y_sw - $fw / 2.0 - 1.2}]
        via via4 $s [expr {$pin_left + 0.6}] 0.6 [expr {$pin_right - 0.6}] $via4_top

        # inner plate: one metal3 sheet from the source bus over the MIM row
        set row_left [expr {[lindex $squares 0] - [mim_far $side]}]
        set row_right [expr {[lindex $squares end] + [mim_near $side]}]
        set row_top [expr {$y_mim + $side + 0.4}]
        mrect m3 $s [expr {min($row_left, [lindex $ends 0])}] [expr {$y_sw + 0.3}] \
            [expr {max($row_right, [lindex $ends 1])}] $row_top

        # MIM row, and the B pin over it on a via4 row past each top plate's top edge, since
        # Magic refuses a via4 over the generator's MIM contact
        set index 0
        set y_centre [expr {$y_mim + $side / 2.0 + 0.2}]
        set y_plate [expr {$y_centre + $side / 2.0}]
        foreach xq $squares {
            set suffix [expr {[llength $squares] > 1 ? [incr index] : ""}]
            mim $s xc${tag}_${arm}$suffix $xq $y_centre $side
            mrect m4 $s [expr {$xq - $side / 2.0 + 0.2}] [expr {$y_plate - 1.0}] \
                [expr {$xq + $side / 2.0 - 0.2}] [expr {$y_plate + 0.5}]
            via via4 $s [expr {$xq - $side / 2.0 + 0.6}] [expr {$y_plate + 0.5}] \
                [expr {$xq + $side / 2.0 - 0.6}] [expr {$y_plate + 1.7}]
        }
        mrect m5 $s $row_left [expr {$y_mim + 0.5}] $row_right $y_top

        # dummy square, both plates on VSS, its bottom plate down to the rail
        set xd [dict get $column x_dummy]
        mim $s xdummy_$name $xd $y_centre $side
        mrect m4 $s $xd [expr {$y_centre + $side / 2.0 - 1.0}] [expr {$xd + [mim_near $side] - 0.02}] \
            [expr {$y_centre + $side / 2.0 + 0.2}]
        mrect m3 $s [expr {$xd - 1.0}] $y_rail [expr {$xd + 1.0}] $y_mim
        via via2 $s [expr {$xd - 0.8}] [expr {$y_rail + 0.2}] [expr {$xd + 0.8}] [expr {$y_rail + 0.6}]

        # switch node return in the slot, its top pad up to the inner plate, its ring joined to
        # the gate resistor's and tapped under its bottom pad
        set x_in [dict get $column x_in]
        set rin_w [set rin_${kind}_w]
        set pads [resistor $s xrin_$name $x_in $y_res $rin_w [set rin_${kind}_l]]
        mrect li $s [expr {$x_in - [res_side $rin_w] + 0.1}] $y_res [expr {$x_gate + 0.725}] \
            [expr {$y_res + 0.17}]
        ring_tap $s $x_in [expr {$y_res + 0.01}]
        pad $s $x_in $rin_w [lindex $pads 0] [expr {$y_res + 0.15}]
        mrect m1 $s [expr {$x_in - 0.15}] 0.5 [expr {$x_in + 0.15}] [expr {$y_res + 0.2}]
        via via1 $s [expr {$x_in - 0.13}] 0.5 [expr {$x_in + 0.13}] 0.9 0.05
        set y_in [expr {[lindex $pads 1] - 0.7}]
        via via1 $s [expr {$x_in - 0.13}] $y_in [expr {$x_in + 0.13}] [expr {$y_in + 0.4}] 0.05
        via via2 $s [expr {$x_in - 0.15}] [expr {$y_in + 0.05}] [expr {$x_in + 0.15}] [expr {$y_in + 0.35}]
        mrect m3 $s [expr {max($row_right, [lindex $ends 1]) - 0.5}] \
            [expr {min($y_in - 0.2, $row_top - 1.0)}] [expr {$x_in + 0.3}] \
            [expr {max($y_in + 0.6, $row_top - 0.5)}]

        # strap record: A pin, inner plate, B pin, then the planned joins
        set fingers {}
        for {set j 0} {$j < $nf} {incr j} { lappend fingers [expr {$x + [finger_x $nf $j]}] }
        set offsets {}
        set crossings {}
        foreach xf $fingers {
            lappend offsets [expr {abs($xf - $x)}]
            foreach xq $squares { lappend crossings [expr {abs($xf - $xq)}] }
        }
        set spreads {}
        foreach xq $squares { lappend spreads [expr {abs($xq - $x)}] }
        set row_width [expr {$row_right - $row_left}]
        strap $kind a_rise [expr {$y_sw - $fw / 4.0}] [expr {$pin_right - $pin_left}] m5
        strap $kind a_spread [mean $offsets] $drain_top m5
        strap $kind inner_plate [mean $crossings] [expr {$side + 0.4}] m3
        strap $kind b_spread [mean $spreads] $side m5
        strap $kind b_rise [expr {$y_top - $y_centre}] $row_width m5
        strap $kind a_stub $join_stub $join_width m5
        strap $kind a_run [expr {abs($x - $node_a)}] $join_width m5
        set crossover [expr {$kind eq "cross" || $equal_arms}]
        strap $kind b_riser [expr {$join_rise + ($crossover ? 0 : $join_pitch)}] $join_width m5
        strap $kind b_run [expr {$kind eq "series" ? abs($x - $node_b) : abs(-$x - $node_b)}] \
            $join_width m5
        if {$crossover} { strap $kind crossover $join_pitch $join_width m4 }
    }

    # dc return on the axis, its ring tapped to the rail under its bottom end
    set dc [resistor $s xrdc_$arm $x_dc $y_res 0.35 $rdc_l]
    ring_tap $s $x_dc [expr {$y_res + 0.01}]
    mrect m1 $s [expr {$x_dc - 0.15}] 0.5 [expr {$x_dc + 0.15}] [expr {$y_res + 0.2}]
    via via1 $s [expr {$x_dc - 0.13}] 0.5 [expr {$x_dc + 0.13}] 0.9 0.05

    # dc return: bottom pad up to the foot of the cross switch's drain bus, which runs on low
    # to keep clear of the inner plate; top pad to its own ring
    set y_drain [expr {$y_sw - $fw_cross / 2.0 + 0.15}]
    pad $s $x_dc 0.35 [lindex $dc 0] [expr {$y_drain + 0.5}]
    via via1 $s [expr {$x_dc - 0.13}] [expr {$y_drain + 0.05}] [expr {$x_dc + 0.13}] \
        [expr {$y_drain + 0.45}] 0.05
    via via2 $s [expr {$x_dc - 0.15}] [expr {$y_drain + 0.1}] [expr {$x_dc + 0.15}] [expr {$y_drain + 0.4}]
    mrect m3 $s [expr {$x_dc + 0.25}] $y_drain [expr {$x_c + [ring_x $nf_cross] - 0.5}] \
        [expr {$y_drain + 0.5}]
    set dc_top [expr {$y_res + 2 * [res_half $rdc_l]}]
    ring_tap $s $x_dc [expr {$dc_top - 0.18}]
    pad $s $x_dc 0.35 [lindex $dc 1] [expr {$dc_top - 0.1}]
}

# CONTROL
inverter xinv1 [expr {-$x_inv}] $y_n $y_p $inv_n_fw $inv_p_fw $y_bn
inverter xinv2 $x_inv $y_n $y_p $inv_n_fw $inv_p_fw [expr {$y_n - 0.5}]
rect m2 [expr {-$x_inv - 0.2}] $y_link [expr {$x_inv - 1.45}] [expr {$y_link + 0.4}]
via via1 1 [expr {$x_inv - 1.73}] $y_link [expr {$x_inv - 1.47}] [expr {$y_link + 0.4}] 0.02

# bit lines: bit_s leaves its inverter sideways and drops past bit_n on metal3
set x_jog [expr {$x_inv + 1.0}]
rect m2 [expr {$x_inv - 0.2}] [expr {$y_n - 0.5}] [expr {$x_jog + 0.25}] $y_n
via via2 1 [expr {$x_jog - 0.15}] [expr {$y_n - 0.4}] [expr {$x_jog + 0.15}] [expr {$y_n - 0.1}]
rect m3 [expr {$x_jog - 0.25}] [expr {$y_bs + 0.05}] [expr {$x_jog + 0.25}] [expr {$y_n - 0.1}]
via via2 1 [expr {$x_jog - 0.15}] [expr {$y_bs + 0.1}] [expr {$x_jog + 0.15}] [expr {$y_bs + 0.4}]
foreach kind {series cross} y [list $y_bs $y_bn] {
    set reach [expr {-[dict get $columns $kind x_gate] + 0.18}]
    rect m2 [expr {-$reach}] $y $reach [expr {$y + 0.5}]
}
rect m3 [expr {-$x_inv + 0.5}] $y_vdd [expr {$x_inv + 1.0}] [expr {$y_vdd + 0.5}]
rect m1 [expr {-$x_inv - 1.75}] 0 [expr {-$x_inv - 1.45}] [expr {$y_n}]

# supply rail
rect m2 $x_edge $y_rail [expr {-$x_edge}] 1.1

# PORTS
foreach s {1 -1} arm {P N} other {N P} {
    foreach kind {series cross} {
        set column [dict get $columns $kind]
        set x [dict get $column x]
        set nf [set nf_$kind]
        set a [expr {$s * ($x - [ring_x $nf])}]
        set b [expr {$s * ($x + [ring_x $nf])}]
        if {$kind eq "series"} {
            set names [list SA$arm SB$arm]
        } else {
            set names [list CA$arm CB$other]
        }
        label_at [lindex $names 0] m5 [expr {min($a, $b)}] 0 [expr {max($a, $b)}] 1.0
        set squares [dict get $column squares]
        set side [dict get $column side]
        set a [expr {$s * ([lindex $squares 0] - [mim_far $side])}]
        set b [expr {$s * ([lindex $squares end] + [mim_near $side])}]
        label_at [lindex $names 1] m5 [expr {min($a, $b)}] [expr {$y_top - 1.0}] [expr {max($a, $b)}] $y_top
    }
}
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

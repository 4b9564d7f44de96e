# alolin_buffer layout

# Sizes in um, as in the schematic of alolin_buffer
set follower_length 0.15
set follower_finger_width 5.0
set follower_fingers 24
set sink_length 0.5
set sink_finger_width 1.5
set sink_fingers 20
set dummy_fingers 2
set cs_side 10.0
set rs_length 1.5
set rb_length 20.0

# Spacing in um. Device outlines stay 0.5 apart to clear the 0.38 um implant spacing.
set device_gap 0.5
set bar_gap 1.2
set band_height 1.0
set band_clearance 0.4
set strap_gap 0.15
set leg_width 1.0
set leg_pitch 4.0
set column_gap 1.5
set rail_height 1.0

# Gate rows of the follower and the sink, measured out from the diffusion edge
set poly_row_start 0.11
set contact_row_start 0.19
set contact_row_height 0.53
set strap_start 0.16
set strap_height 0.6
set ring_clearance 0.35
set pad_reach 0.44
set poly_reach 0.13

# Sheet and contact resistances in ohm (Magic's figures for sky130)
set poly_sheet 48.2
set poly_contact 152.0
set li_contact 9.3
set via1_contact 4.5
set metal_sheet 0.125

set cell alolin_buffer
set out_dir build/layout/alolin_buffer

# Start an empty cell on the internal grid
units internal
snap internal
load $cell -force
box values 0 0 1um 1um
set per_um [expr {double([lindex [box values] 2])}]
set rules $sky130::ruleset
set contact [dict get $rules contact_size]
set ring_inset [expr {$contact / 2.0 + [dict get $rules sub_surround]}]
set pad_offset [dict get $rules gate_to_polycont]
set strap_end [expr {$strap_start + $strap_height}]
set rf_ring_space [expr {round(($strap_end + $ring_clearance - $poly_reach) * 200.0) / 200.0}]
set plain_ring_space [expr {[dict get $rules diff_gate_space] + [dict get $rules diff_surround] + $contact / 2.0}]

# Read the generator's contact metal: mcon grown by 0.03 across and 0.06 along
set via_half [expr {[dict get $rules via_size] / 2.0}]
set pad_half_height [expr {$via_half + 0.03}]
set pad_half_width [expr {$via_half + 0.06}]
set stripe_half_width [expr {$via_half + 0.03}]

# Round to the 5 nm grid
proc snapped {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint a rectangle given in um
proc rect {layer x0 y0 x1 y1} {
    box values [snapped $x0]um [snapped $y0]um [snapped $x1]um [snapped $y1]um
    paint $layer
}

# Read the selection's bounding box in um
proc measured_box {} {
    global per_um
    set result {}
    foreach value [select bbox] {
        lappend result [expr {$value / $per_um}]
    }
    return $result
}

# Find the extent of one layer inside an area of the placed devices
proc probe {layer x0 y0 x1 y1} {
    select clear
    box values [snapped $x0]um [snapped $y0]um [snapped $x1]um [snapped $y1]um
    select area $layer
    set found [measured_box]
    select clear
    if {[llength $found] != 4 || [lindex $found 0] >= [lindex $found 2]} {
        error "no $layer found in $x0 $y0 $x1 $y1"
    }
    return $found
}

# Paint a via area with every metal it joins grown around it
proc via_area {vias x0 y0 x1 y1} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
    foreach via $vias {
        foreach metal [dict get $metals $via] {
            rect $metal [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
        }
    }
    foreach via $vias {
        rect $via $x0 $y0 $x1 $y1
    }
}

# Label a port on metal
proc label_port {name index layer x0 y0 x1 y1} {
    box values [snapped $x0]um [snapped $y0]um [snapped $x1]um [snapped $y1]um
    label $name c $layer
    port make $index
}

# Place a kit device at the origin
proc place {device name params} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    return [outline $name]
}

# Read a device's outline and guard ring centre lines
proc outline {name} {
    global ring_inset
    select cell $name
    lassign [measured_box] x0 y0 x1 y1
    select clear
    return [dict create name $name x0 $x0 y0 $y0 x1 $x1 y1 $y1 \
        outer_width [expr {$x1 - $x0}] outer_height [expr {$y1 - $y0}] \
        cx [expr {($x0 + $x1) / 2.0}] cy [expr {($y0 + $y1) / 2.0}] \
        ring_x [expr {($x1 - $x0) / 2.0 - $ring_inset}] \
        ring_y [expr {($y1 - $y0) / 2.0 - $ring_inset}]]
}

# Move a placed device so that its outline starts at x and is centred on y
proc put {device x y} {
    set name [dict get $device name]
    select cell $name
    box values [snapped [dict get $device x0]]um [snapped [dict get $device y0]]um \
        [snapped [dict get $device x1]]um [snapped [dict get $device y1]]um
    move to [snapped $x]um [snapped [expr {$y - [dict get $device outer_height] / 2.0}]]um
    select clear
    return [dict merge $device [outline $name]]
}

# Place an nfet_01v8 with its guard ring ring_space beyond the gate ends, and derive its finger pitch.
# RF devices get no gate contacts from the generator (min_allc 0 lifts its forced alternation), so
# that the contact strips of gate_rows are the only cuts there and never overlap the generator's.
proc place_fet {name length width fingers ring_space {pads 1}} {
    global rules pad_reach poly_reach contact
    set params [list w $width l $length nf $fingers guard 1 viagr 100 set_y_to_guard $ring_space]
    set reach $pad_reach
    if {!$pads} {
        lappend params min_allc 0 topc 0 botc 0
        set reach $poly_reach
    }
    set fet [place sky130_fd_pr__nfet_01v8 $name $params]
    set surround [dict get $rules diff_surround]
    set core_margin [expr {$contact / 2.0 + $surround + [dict get $rules diff_spacing] + $surround + $contact / 2.0}]
    set pitch [expr {2.0 * ([dict get $fet ring_x] - $core_margin) / $fingers}]
    set ring_y [expr {$width / 2.0 + $reach + $ring_space}]
    if {abs($ring_y - [dict get $fet ring_y]) > 0.006 || abs($pitch * 200 - round($pitch * 200)) > 0.01} {
        error "$name: the drawn guard ring does not fit the finger model (pitch $pitch)"
    }
    dict set fet pitch $pitch
    dict set fet width $width
    dict set fet length $length
    dict set fet fingers $fingers
    return $fet
}

# Locate source and drain stripes (0 to fingers) and gate fingers
proc stripe_x {fet index} {
    dict with fet {return [expr {$cx + ($index - $fingers / 2.0) * $pitch}]}
}

proc finger_x {fet index} {
    dict with fet {return [expr {$cx + ($index - ($fingers - 1) / 2.0) * $pitch}]}
}

# Locate a gate contact row, or the diffusion edge on one side
proc pad_y {fet side} {
    global pad_offset
    return [side_y $fet $side $pad_offset]
}

proc side_y {fet side distance} {
    set offset [expr {[dict get $fet width] / 2.0 + $distance}]
    if {$side eq "top"} {
        return [expr {[dict get $fet cy] + $offset}]
    }
    return [expr {[dict get $fet cy] - $offset}]
}

# Order two ordinates
proc span {a b} {
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# Contact every finger at both ends: a poly pad with a column of cuts at each end of each finger,
# and an m1 and m2 strap over each row of pads from the left guard ring to short of the right one.
# Each finger keeps its own contact because Magic's resistance extraction takes a contact area
# as one node, so a continuous strip left the fingers joined by the poly row alone.
proc gate_rows {fet} {
    global poly_row_start contact_row_start contact_row_height strap_start strap_end
    set half_length [expr {[dict get $fet length] / 2.0}]
    set fingers [dict get $fet fingers]
    set first [expr {[finger_x $fet 0] - 0.085}]
    set last [expr {[finger_x $fet [expr {$fingers - 1}]] + 0.085}]
    set left [expr {[dict get $fet cx] - [dict get $fet ring_x] - 0.085}]
    set right [expr {[dict get $fet cx] + [dict get $fet ring_x] - 0.115 - 0.2}]
    set contact_end [expr {$contact_row_start + $contact_row_height}]
    set rows {}
    foreach side {top bottom} {
        lassign [span [side_y $fet $side 0] [side_y $fet $side $contact_row_start]] y0 y1
        for {set index 0} {$index < $fingers} {incr index} {
            set x [finger_x $fet $index]
            rect poly [expr {$x - $half_length}] $y0 [expr {$x + $half_length}] $y1
        }
        lassign [span [side_y $fet $side $poly_row_start] [side_y $fet $side [expr {$contact_end + 0.08}]]] y0 y1
        for {set index 0} {$index < $fingers} {incr index} {
            set x [finger_x $fet $index]
            rect poly [expr {$x - 0.135}] $y0 [expr {$x + 0.135}] $y1
        }
        lassign [span [side_y $fet $side $contact_row_start] [side_y $fet $side $contact_end]] y0 y1
        rect li [expr {$first - 0.08}] $y0 [expr {$last + 0.08}] $y1
        for {set index 0} {$index < $fingers} {incr index} {
            set x [finger_x $fet $index]
            rect pc [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
            rect mcon [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
        }
        lassign [span [side_y $fet $side $strap_start] [side_y $fet $side $strap_end]] y0 y1
        rect m1 $left $y0 $right $y1
        rect m2 $left $y0 $right $y1
        rect via1 [expr {$left + 0.06}] [expr {$y0 + 0.06}] [expr {$right - 0.06}] [expr {$y1 - 0.06}]
        dict set rows $side [list $left $y0 $right $y1]
    }
    return $rows
}

# Join the two gate rows by an m1 and m2 bar over the left guard ring, reaching width into the gap
proc gate_bar {fet rows width} {
    set x1 [expr {[dict get $fet cx] - [dict get $fet ring_x] + 0.085}]
    set x0 [expr {$x1 - 0.17 - $width}]
    set y0 [lindex [dict get $rows bottom] 1]
    set y1 [lindex [dict get $rows top] 3]
    rect m1 $x0 $y0 $x1 $y1
    rect m2 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
    return [list $x0 $y0 $x1 $y1]
}

# Count the cuts that a strip of contacts holds along one side
proc cuts {length size space} {
    return [expr {int(floor(($length + $space) / ($size + $space)))}]
}

# Report the gate resistance of an RF device from its drawn geometry
proc report_gate {label fet count feed_length strap_width extra} {
    global poly_sheet poly_contact li_contact contact_row_height metal_sheet cell
    set fingers [expr {[dict get $fet fingers] * $count}]
    set finger_part [expr {$poly_sheet * [dict get $fet width] / (12.0 * [dict get $fet length] * $fingers)}]
    set poly_cuts [expr {2 * $fingers * [cuts $contact_row_height 0.17 0.17]}]
    set li_cuts [expr {2 * $fingers * [cuts $contact_row_height 0.17 0.19]}]
    set contact_part [expr {$poly_contact / $poly_cuts + $li_contact / $li_cuts}]
    set strap_part [expr {$metal_sheet / 2.0 * $feed_length / $strap_width / 3.0 / 2.0 + $extra}]
    set total [expr {$finger_part + $contact_part + $strap_part}]
    puts [format "$cell: gate resistance %s %.2f ohm (fingers %.2f, contacts %.2f, straps %.2f)" \
        $label $total $finger_part $contact_part $strap_part]
    return $total
}

# Put a via1 on a stripe; the stripe is narrower than the via, so widen its m1 for the enclosure rule
proc stripe_via {x y0 y1} {
    rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.03}] [expr {$x + 0.13}] [expr {$y1 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Tie the stripes of one parity to an m2 strap in the upper half and the others to one in the lower half
proc channel_straps {fet upper_parity} {
    global strap_gap
    set cy [dict get $fet cy]
    set half [expr {[dict get $fet width] / 2.0}]
    if {$half - 0.05 - $strap_gap < 0.26} {
        error "[dict get $fet name]: fingers too narrow for two via rows"
    }
    set margin [expr {max(0.05, min(0.5, $half - $strap_gap - 0.6))}]
    set upper [list [expr {$cy + $strap_gap}] [expr {$cy + $half - $margin}]]
    set lower [list [expr {$cy - $half + $margin}] [expr {$cy - $strap_gap}]]
    set fingers [dict get $fet fingers]
    for {set index 0} {$index <= $fingers} {incr index} {
        set x [stripe_x $fet $index]
        set span [expr {$index % 2 == $upper_parity ? $upper : $lower}]
        stripe_via $x {*}$span
    }
    set x0 [expr {[stripe_x $fet 0] - 0.16}]
    set x1 [expr {[stripe_x $fet $fingers] + 0.16}]
    rect m2 $x0 [lindex $upper 0] $x1 [lindex $upper 1]
    rect m2 $x0 [lindex $lower 0] $x1 [lindex $lower 1]
    return [dict create x0 $x0 x1 $x1 upper $upper lower $lower]
}

# Carry one channel strap up or down to y on m3: a plate over the via2 strip, then narrow legs
# across the gate row. Legs rather than a sheet, because a sheet over the gate strap put 9 fF
# between g and x.
proc strap_plate {straps half y via_span} {
    global leg_width leg_pitch
    set x0 [dict get $straps x0]
    set x1 [dict get $straps x1]
    lassign $via_span v0 v1
    rect m2 $x0 $v0 $x1 $v1
    rect via2 [expr {$x0 + 0.05}] $v0 [expr {$x1 - 0.05}] $v1
    rect m3 $x0 [expr {$v0 - 0.025}] $x1 [expr {$v1 + 0.025}]
    set start [expr {$half eq "upper" ? $v1 : $v0}]
    lassign [span $start $y] y0 y1
    set legs [expr {max(2, int(round(($x1 - $x0) / $leg_pitch)))}]
    set step [expr {($x1 - $x0 - $leg_width) / ($legs - 1)}]
    set result {}
    for {set index 0} {$index < $legs} {incr index} {
        set left [expr {$x0 + $index * $step}]
        rect m3 $left $y0 [expr {$left + $leg_width}] $y1
        lappend result [list $left [expr {$left + $leg_width}]]
    }
    return $result
}

# Pull a channel strap's via span away from the centre line, so that facing wide m3 plates keep 0.4 apart
proc outer_span {straps half} {
    lassign [dict get $straps $half] v0 v1
    if {$half eq "upper"} {
        return [list [expr {$v0 + 0.075}] $v1]
    }
    return [list $v0 [expr {$v1 - 0.075}]]
}

# Extend the m1 of the right guard ring side down to y
proc ring_down {fet y} {
    set x [expr {[dict get $fet cx] + [dict get $fet ring_x]}]
    set y1 [expr {[dict get $fet cy] - [dict get $fet ring_y] + 0.3}]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $y1
}

# Wire a diode between dummy fingers, contacting each gate at one end only: the inner fingers at the
# top, joined there to the drain stripes, and the dummies at the bottom, joined to the outer source
# stripes. Sources go to an m2 strap in the lower half, which reaches the guard ring on the right.
# The generator's own gate contacts would sit 0.05 um from the stripes at this finger pitch.
proc diode_rows {fet dummies} {
    global contact_row_start contact_row_height poly_row_start stripe_half_width
    set fingers [dict get $fet fingers]
    set half_length [expr {[dict get $fet length] / 2.0}]
    set contact_end [expr {$contact_row_start + $contact_row_height}]
    set drains {}
    for {set index [expr {$dummies + 1}]} {$index <= $fingers - $dummies} {incr index 2} {
        lappend drains $index
    }

    # Gate contacts
    set ends {top {} bottom {}}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set side [expr {$finger < $dummies || $finger >= $fingers - $dummies ? "bottom" : "top"}]
        set x [finger_x $fet $finger]
        lassign [span [side_y $fet $side 0] [side_y $fet $side $contact_row_start]] y0 y1
        rect poly [expr {$x - $half_length}] $y0 [expr {$x + $half_length}] $y1
        lassign [span [side_y $fet $side $poly_row_start] [side_y $fet $side [expr {$contact_end + 0.08}]]] y0 y1
        rect poly [expr {$x - 0.135}] $y0 [expr {$x + 0.135}] $y1
        lassign [span [side_y $fet $side $contact_row_start] [side_y $fet $side $contact_end]] y0 y1
        rect li [expr {$x - 0.165}] $y0 [expr {$x + 0.165}] $y1
        rect pc [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
        rect mcon [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
        dict lappend ends $side [expr {$x - 0.145}] [expr {$x + 0.145}]
    }

    # Gate rows joined to their stripes on m1, which covers the cuts by 0.03 along them
    lassign [span [side_y $fet top [expr {$contact_row_start - 0.03}]] [side_y $fet top [expr {$contact_end + 0.03}]]] y0 y1
    set top_ends [dict get $ends top]
    foreach index $drains {
        set x [stripe_x $fet $index]
        rect m1 [expr {$x - $stripe_half_width}] [side_y $fet top -0.1] [expr {$x + $stripe_half_width}] $y1
        lappend top_ends [expr {$x - $stripe_half_width}] [expr {$x + $stripe_half_width}]
    }
    rect m1 [tcl::mathfunc::min {*}$top_ends] $y0 [tcl::mathfunc::max {*}$top_ends] $y1
    lassign [span [side_y $fet bottom [expr {$contact_row_start - 0.03}]] [side_y $fet bottom [expr {$contact_end + 0.03}]]] y0 y1
    foreach {index first last} [list 0 0 [expr {$dummies - 1}] $fingers [expr {$fingers - $dummies}] [expr {$fingers - 1}]] {
        set x [stripe_x $fet $index]
        rect m1 [expr {$x - $stripe_half_width}] $y0 [expr {$x + $stripe_half_width}] [side_y $fet bottom -0.1]
        set xs [list [expr {$x - $stripe_half_width}] [expr {$x + $stripe_half_width}] \
            [expr {[finger_x $fet $first] - 0.145}] [expr {[finger_x $fet $last] + 0.145}]]
        rect m1 [tcl::mathfunc::min {*}$xs] $y0 [tcl::mathfunc::max {*}$xs] $y1
    }

    # Sources to the guard ring
    set cy [dict get $fet cy]
    set half [expr {[dict get $fet width] / 2.0}]
    set vss_span [list [expr {$cy - $half + 0.05}] [expr {$cy - 0.15}]]
    for {set index 0} {$index <= $fingers} {incr index} {
        if {$index ni $drains} {
            stripe_via [stripe_x $fet $index] {*}$vss_span
        }
    }
    set ring [expr {[dict get $fet cx] + [dict get $fet ring_x]}]
    rect m2 [expr {[stripe_x $fet 0] - 0.16}] [lindex $vss_span 0] [expr {$ring + 0.16}] [lindex $vss_span 1]
    rect m1 [expr {$ring - 0.13}] [expr {[lindex $vss_span 0] - 0.03}] [expr {$ring + 0.13}] [expr {[lindex $vss_span 1] + 0.03}]
    rect via1 [expr {$ring - 0.13}] [lindex $vss_span 0] [expr {$ring + 0.13}] [lindex $vss_span 1]
    return $drains
}
# Place the sink, the diode right of it, and the follower above both, right edges level
puts "$cell: placing Msf, Msk, Mbn, Cs, Rs and Rb"
set sink [place_fet Msk $sink_length $sink_finger_width $sink_fingers $rf_ring_space 0]
set sink [put $sink 0.0 0.0]
set diode [place_fet Mbn $sink_length $sink_finger_width [expr {1 + 2 * $dummy_fingers}] $rf_ring_space 0]
set diode [put $diode [expr {[dict get $sink x1] + $device_gap}] [dict get $sink cy]]
set band_y0 [expr {max([dict get $sink y1], [dict get $diode y1]) + $band_clearance}]
set band_y1 [expr {$band_y0 + $band_height}]
set follower [place_fet Msf $follower_length $follower_finger_width $follower_fingers $rf_ring_space 0]
set follower [put $follower [expr {[dict get $diode x1] - [dict get $follower outer_width]}] \
    [expr {$band_y1 + $band_clearance + [dict get $follower outer_height] / 2.0}]]
set cell_top [expr {[dict get $follower y1] + $band_clearance + $band_height}]
set rail_y1 [expr {[dict get $sink y0] - $band_clearance}]
set rail_y0 [expr {$rail_y1 - $band_height}]
set left_edge [expr {min([dict get $sink x0], [dict get $follower x0]) - $bar_gap - $column_gap}]

# Place Cs left of the follower and Rs below it. Rb is turned to lie under the sink, from
# the sink's gate bar to the diode.
set capacitor [place sky130_fd_pr__cap_mim_m3_1 Cs [list w $cs_side l $cs_side]]
set capacitor [put $capacitor [expr {$left_edge - [dict get $capacitor outer_width]}] [dict get $follower cy]]
set lag [place sky130_fd_pr__res_high_po_0p69 Rs [list l $rs_length guard 0]]
set lag [put $lag [expr {$left_edge - [dict get $lag outer_width]}] \
    [expr {[dict get $capacitor y0] - $column_gap - [dict get $lag outer_height] / 2.0}]]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 Rb l $rb_length guard 0
select cell Rb
clockwise 90
select clear
set feed [outline Rb]
set feed [put $feed [expr {[dict get $sink x0] + 0.5}] [expr {$rail_y0 - 1.0}]]

# Contact both gates at both ends and join each device's two rows by a bar on its left
puts "$cell: wiring"
set follower_rows [gate_rows $follower]
set follower_bar [gate_bar $follower $follower_rows [expr {$bar_gap - 0.5}]]
set sink_rows [gate_rows $sink]
set sink_bar [gate_bar $sink $sink_rows [expr {$bar_gap - 0.5}]]

# Strap the channels: the follower's drains and the sink's drains in the upper halves
set follower_straps [channel_straps $follower 0]
set sink_straps [channel_straps $sink 1]

# Join node out: follower sources down and sink drains up on m3 to a band between them
rect m3 [dict get $sink_straps x0] $band_y0 [dict get $follower_straps x1] $band_y1
strap_plate $follower_straps lower $band_y1 [outer_span $follower_straps lower]
strap_plate $sink_straps upper $band_y0 [outer_span $sink_straps upper]

# Bring vdd up to a bar along the top edge
strap_plate $follower_straps upper $cell_top [outer_span $follower_straps upper]
set vdd_bar [list [dict get $follower_straps x0] [expr {$cell_top - $band_height}] [dict get $follower_straps x1] $cell_top]
rect m3 {*}$vdd_bar

# Tie the sink's sources and every guard ring to one vss rail below the sink
set rail_x0 [dict get $sink_straps x0]
set rail_x1 [expr {[dict get $follower cx] + [dict get $follower ring_x] + 0.115}]
strap_plate $sink_straps lower $rail_y1 [outer_span $sink_straps lower]
rect m1 $rail_x0 $rail_y0 $rail_x1 $rail_y1
rect m3 $rail_x0 $rail_y0 $rail_x1 $rail_y1
foreach x [list [expr {$rail_x0 + 2.0}] [expr {($rail_x0 + $rail_x1) / 2.0}] [expr {$rail_x1 - 1.5}]] {
    via_area {via1 via2} $x [expr {$rail_y0 + 0.2}] [expr {$x + 1.0}] [expr {$rail_y1 - 0.2}]
}
ring_down $sink $rail_y0
ring_down $diode $rail_y0
ring_down $follower $rail_y0

# Wire the diode between its dummies
set diode_drains [diode_rows $diode $dummy_fingers]

# Find the resistor ends and the capacitor plates
set feed_left [probe m1 [dict get $feed x0] [expr {[dict get $feed y0] - 0.3}] [expr {[dict get $feed x0] + 1.0}] [expr {[dict get $feed y1] + 0.3}]]
set feed_right [probe m1 [expr {[dict get $feed x1] - 1.0}] [expr {[dict get $feed y0] - 0.3}] [dict get $feed x1] [expr {[dict get $feed y1] + 0.3}]]
set lag_top [probe m1 [expr {[dict get $lag x0] - 0.3}] [expr {[dict get $lag y1] - 1.0}] [expr {[dict get $lag x1] + 0.3}] [dict get $lag y1]]
set lag_bottom [probe m1 [expr {[dict get $lag x0] - 0.3}] [dict get $lag y0] [expr {[dict get $lag x1] + 0.3}] [expr {[dict get $lag y0] + 1.0}]]
set bottom_plate [probe m3 [dict get $capacitor x0] [dict get $capacitor y0] [dict get $capacitor x1] [dict get $capacitor y1]]
set top_plate [probe m4 [dict get $capacitor x0] [dict get $capacitor y0] [dict get $capacitor cx] [dict get $capacitor y1]]

# Find the centre of a box
proc middle {area} {
    lassign $area x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Join node in: the bottom plate of Cs reaches the follower's gate bar on m3
lassign $follower_bar bar_x0 bar_y0 bar_x1 bar_y1
set in_y [dict get $follower cy]
rect m3 [expr {[lindex $bottom_plate 2] - 0.5}] [expr {$in_y - 0.5}] $bar_x1 [expr {$in_y + 0.5}]
via_area via2 [expr {$bar_x0 + 0.1}] [expr {$in_y - 0.4}] [expr {$bar_x1 - 0.1}] [expr {$in_y + 0.4}]

# Join node m: the top end of Rs to the top plate of Cs on m4, entering the plate clear of the
# generator's m4 strip on the bottom plate along its right side
lassign [middle $lag_top] x y
via_area {via1 via2 via3} [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
set plate_x [expr {[lindex $top_plate 2] - 1.0}]
rect m4 [expr {$plate_x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
rect m4 [expr {$plate_x - 0.3}] [expr {$y - 0.3}] [expr {$plate_x + 0.3}] [expr {[lindex $top_plate 1] + 0.5}]

# Join node k: the bottom end of Rs and the left end of Rb to the sink's gate bar on m2
lassign [middle $lag_bottom] x y
via_area via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
lassign [middle $feed_left] k_x feed_y
via_area via1 [expr {$k_x - 0.15}] [expr {$feed_y - 0.15}] [expr {$k_x + 0.15}] [expr {$feed_y + 0.15}]
rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$k_x + 0.25}] [expr {$y + 0.25}]
set k_top [lindex [dict get $sink_rows bottom] 3]
rect m2 [expr {$k_x - 0.25}] [expr {min($y, $feed_y) - 0.25}] [expr {$k_x + 0.25}] $k_top

# Bring vbn from the diode's drain up to m4, and down to the right end of Rb
set x [stripe_x $diode [lindex $diode_drains 0]]
set y [expr {[dict get $diode cy] + 0.45}]
stripe_via $x [expr {$y - 0.25}] [expr {$y + 0.25}]
rect m2 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
rect m3 [expr {$x - 0.22}] [expr {$y - 0.3}] [expr {$x + 0.22}] [expr {$y + 0.3}]
rect via2 [expr {$x - 0.14}] [expr {$y - 0.15}] [expr {$x + 0.14}] [expr {$y + 0.15}]
rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
set vbn_pad [list [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]]
rect m4 {*}$vbn_pad
lassign [middle $feed_right] end_x end_y
via_area {via1 via2 via3} [expr {$end_x - 0.35}] [expr {$end_y - 0.2}] [expr {$end_x + 0.35}] [expr {$end_y + 0.2}]
rect m4 [expr {$x - 0.3}] [expr {$end_y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
rect m4 [expr {min($x, $end_x) - 0.3}] [expr {$end_y - 0.3}] [expr {max($x, $end_x) + 0.3}] [expr {$end_y + 0.3}]

# Label the ports in the order of the schematic
label_port in 1 m2 {*}$follower_bar
label_port out 2 m3 [dict get $sink_straps x0] $band_y0 [dict get $follower_straps x1] $band_y1
label_port vbn 3 m4 {*}$vbn_pad
label_port vdd 4 m3 {*}$vdd_bar
label_port vss 5 m1 $rail_x0 $rail_y0 $rail_x1 $rail_y1

# Report each gate's resistance from the drawing, then the outline
report_gate Msf $follower 1 [expr {[lindex [dict get $follower_rows top] 2] - $bar_x0}] $strap_height 0.0
report_gate Msk $sink 1 [expr {[lindex [dict get $sink_rows top] 2] - [lindex $sink_bar 0]}] $strap_height 0.0
set transistors [expr {$follower_fingers + $sink_fingers + 1 + 2 * $dummy_fingers}]
puts "$cell: $transistors transistors and three passives, against a budget of 50 extracted devices"
select top cell
lassign [measured_box] x0 y0 x1 y1
puts [format "$cell: %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]

# Write the cell
file mkdir $out_dir
cd $out_dir
writeall force
gds write $cell.gds
quit -noprompt

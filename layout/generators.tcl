# Device and strap helpers on the kit's generators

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

# alolin_rfcore layout

# Sizes in um, as in the schematic of alolin_rfcore
set main_length 0.15
set main_finger_width 1.0
set main_fingers 70
set bias_fingers 1
set cascode_length 0.15
set cascode_finger_width 5.0
set cascode_fingers 30
set aux_length 0.18
set aux_finger_width 10.0
set aux_fingers 5
set aux_units 6
set replica_finger_width 10.0
set replica_fingers 1
set dummy_fingers 1
set raux_width 20.0
set raux_length 1.0

# Spacing in um. Device outlines stay 0.5 apart to clear the 0.38 um implant spacing.
set device_gap 0.5
set rail_gap 0.6
set band_height 1.0
set band_clearance 0.4
set strap_gap 0.15
set s_band_extra 3.0

set cell alolin_rfcore
set out_dir build/layout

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

# Place an nfet_01v8 and derive its finger pitch from the drawn guard ring
proc place_fet {name length width fingers} {
    global rules pad_offset contact
    set fet [place sky130_fd_pr__nfet_01v8 $name [list w $width l $length nf $fingers guard 1 viagr 100]]
    set surround [dict get $rules diff_surround]
    set core_margin [expr {$contact / 2.0 + $surround + [dict get $rules diff_spacing] + $surround + $contact / 2.0}]
    set pitch [expr {2.0 * ([dict get $fet ring_x] - $core_margin) / $fingers}]
    set ring_y [expr {$width / 2.0 + $pad_offset + $contact / 2.0 + [dict get $rules poly_surround] \
        + [dict get $rules diff_gate_space] + $surround + $contact / 2.0}]
    if {abs($ring_y - [dict get $fet ring_y]) > 0.006 || abs($pitch * 200 - round($pitch * 200)) > 0.01} {
        error "$name: the drawn guard ring does not fit the finger model (pitch $pitch)"
    }
    dict set fet pitch $pitch
    dict set fet width $width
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

# List the fingers with a gate contact on one side; multi-finger devices alternate, starting below
proc pad_fingers {fet side} {
    set fingers [dict get $fet fingers]
    set result {}
    for {set index 0} {$index < $fingers} {incr index} {
        if {$fingers == 1 || ($side eq "top") == ($index % 2 == 1)} {
            lappend result $index
        }
    }
    return $result
}

# Locate a row of gate contacts
proc pad_y {fet side} {
    global pad_offset
    set offset [expr {[dict get $fet width] / 2.0 + $pad_offset}]
    if {$side eq "top"} {
        return [expr {[dict get $fet cy] + $offset}]
    }
    return [expr {[dict get $fet cy] - $offset}]
}

# Join the gate contacts by straps above and below and a bar over the left guard ring
proc gate_frame {fet extra} {
    global pad_half_height pad_half_width
    set left [expr {[dict get $fet cx] - [dict get $fet ring_x]}]
    set top [pad_y $fet top]
    set bottom [pad_y $fet bottom]
    set top_end [expr {[finger_x $fet [lindex [pad_fingers $fet top] end]] + $pad_half_width}]
    set bottom_end [expr {[finger_x $fet [lindex [pad_fingers $fet bottom] end]] + $pad_half_width}]
    rect m1 [expr {$left - 0.085}] [expr {$top - $pad_half_height}] $top_end [expr {$top + $pad_half_height + $extra}]
    rect m1 [expr {$left - 0.085}] [expr {$bottom - $pad_half_height}] $bottom_end [expr {$bottom + $pad_half_height}]
    rect m1 [expr {$left - 0.085}] [expr {$bottom - $pad_half_height}] [expr {$left + 0.085}] [expr {$top + $pad_half_height + $extra}]
    return [list [expr {$left - 0.085}] [expr {$top - $pad_half_height}] $top_end [expr {$top + $pad_half_height + $extra}]]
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
    set upper [list [expr {$cy + $strap_gap}] [expr {$cy + $half - 0.05}]]
    set lower [list [expr {$cy - $half + 0.05}] [expr {$cy - $strap_gap}]]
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

# Extend the m1 of the right guard ring side down to y
proc ring_down {fet y} {
    set x [expr {[dict get $fet cx] + [dict get $fet ring_x]}]
    set y1 [expr {[dict get $fet cy] - [dict get $fet ring_y] + 0.3}]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $y1
}

# Wire a diode: left stripe to both gate contacts, right stripe to the guard ring
proc diode {fet} {
    global stripe_half_width pad_half_height pad_half_width
    set cy [dict get $fet cy]
    set half [expr {[dict get $fet width] / 2.0}]
    set drain [stripe_x $fet 0]
    set source [stripe_x $fet 1]
    set top [pad_y $fet top]
    rect m1 [expr {$drain - $stripe_half_width}] [expr {$cy + $half - 0.1}] [expr {$drain + $stripe_half_width}] [expr {$top + $pad_half_height}]
    rect m1 [expr {$drain - $stripe_half_width}] [expr {$top - $pad_half_height}] [expr {[finger_x $fet 0] + $pad_half_width}] [expr {$top + $pad_half_height}]
    set bottom [pad_y $fet bottom]
    rect m1 [expr {$drain - $stripe_half_width}] [expr {$bottom - $pad_half_height}] [expr {$drain + $stripe_half_width}] [expr {$cy - $half + 0.1}]
    rect m1 [expr {$drain - $stripe_half_width}] [expr {$bottom - $pad_half_height}] [expr {[finger_x $fet 0] + $pad_half_width}] [expr {$bottom + $pad_half_height}]
    set ring [expr {[dict get $fet cx] + [dict get $fet ring_x]}]
    rect m1 [expr {$source - $stripe_half_width}] [expr {$cy - $half / 2.0}] $ring [expr {$cy + $half / 2.0}]
    return [list [expr {$drain - $stripe_half_width}] [expr {$top - $pad_half_height}] [expr {[finger_x $fet 0] + $pad_half_width}] [expr {$top + $pad_half_height}]]
}

# Tie every stripe and gate contact of a dummy to its guard ring
proc dummy_ties {fet} {
    global stripe_half_width pad_half_height
    set cy [dict get $fet cy]
    set half [expr {[dict get $fet width] / 2.0}]
    set x0 [expr {[stripe_x $fet 0] - $stripe_half_width}]
    set x1 [expr {[dict get $fet cx] + [dict get $fet ring_x]}]
    rect m1 $x0 [expr {$cy + $half - 0.3}] $x1 [expr {[pad_y $fet top] + $pad_half_height}]
    rect m1 $x0 [expr {[pad_y $fet bottom] - $pad_half_height}] $x1 [expr {$cy - $half + 0.3}]
}

# Name the auxiliary row: dummy, half the units, replica, the other half, dummy
set letters {a b c d e f g h i j k l m n o p q r s t u v w x y z}
set row_names [list dummy_left]
for {set index 0} {$index < $aux_units} {incr index} {
    if {$index == $aux_units / 2} {
        lappend row_names M3r
    }
    lappend row_names M3[lindex $letters $index]
}
lappend row_names dummy_right

# Place the row left to right
puts "alolin_rfcore: placing [llength $row_names] devices in the auxiliary row"
set cursor 0.0
set row {}
foreach name $row_names {
    switch -glob $name {
        dummy_* {set fet [place_fet $name $aux_length $aux_finger_width $dummy_fingers]}
        M3r {set fet [place_fet $name $aux_length $replica_finger_width $replica_fingers]}
        default {set fet [place_fet $name $aux_length $aux_finger_width $aux_fingers]}
    }
    set fet [put $fet $cursor 0.0]
    dict set row $name $fet
    set cursor [expr {[dict get $fet x1] + $device_gap}]
}

# Find the row's units and extent
set units [lsearch -all -inline -not [lrange $row_names 1 end-1] M3r]
set replica [dict get $row M3r]
set row_left [dict get [dict get $row dummy_left] x0]
set row_right [dict get [dict get $row dummy_right] x1]
set row_top -1e9
set row_bottom 1e9
dict for {name fet} $row {
    set row_top [expr {max($row_top, [dict get $fet y1])}]
    set row_bottom [expr {min($row_bottom, [dict get $fet y0])}]
}

# Place the main device and its bias diode left of the row, tops level with it
puts "alolin_rfcore: placing M1, Mb1, M2 and Raux"
set main [place_fet M1 $main_length $main_finger_width $main_fingers]
set main [put $main [expr {$row_left - $device_gap - [dict get $main outer_width]}] \
    [expr {$row_top - [dict get $main outer_height] / 2.0}]]
set bias [place_fet Mb1 $main_length $main_finger_width $bias_fingers]
set bias [put $bias [expr {[dict get $main x0] - $device_gap - [dict get $bias outer_width]}] [dict get $main cy]]

# Reserve the drain band for x above the main device and the row
set band_y0 [expr {max($row_top, [dict get $main y1]) + $band_clearance}]
set band_y1 [expr {$band_y0 + $band_height}]

# Place the cascode above the band, right edges level with the main device
set cascode [place_fet M2 $cascode_length $cascode_finger_width $cascode_fingers]
set cascode [put $cascode [expr {[dict get $main x1] - [dict get $cascode outer_width]}] \
    [expr {$band_y1 + $band_clearance + [dict get $cascode outer_height] / 2.0}]]
set cell_top [dict get $cascode y1]

# Place Raux under the row, centred on the replica but never under the main device.
# The generator clamps res_generic_po to 1.65 um long, so lmin is lowered to draw the schematic's length.
set raux [place sky130_fd_pr__res_generic_po Raux \
    [list w $raux_width l $raux_length lmin $raux_length guard 1 viagt 100]]
set raux [put $raux [expr {max($row_left, [dict get $replica cx] - [dict get $raux outer_width] / 2.0)}] \
    [expr {$row_bottom - $rail_gap - [dict get $raux outer_height] / 2.0}]]

# Find the end plates of Raux
set raux_cx [dict get $raux cx]
set raux_cy [dict get $raux cy]
set plate_reach [expr {[dict get $raux ring_y] - 0.5}]
set upper_plate [probe m1 [expr {$raux_cx - $raux_width / 2.0}] [expr {$raux_cy + $raux_length / 2.0}] \
    [expr {$raux_cx + $raux_width / 2.0}] [expr {$raux_cy + $plate_reach}]]
set lower_plate [probe m1 [expr {$raux_cx - $raux_width / 2.0}] [expr {$raux_cy - $plate_reach}] \
    [expr {$raux_cx + $raux_width / 2.0}] [expr {$raux_cy - $raux_length / 2.0}]]

# Draw the gate frames; the units' upper straps are taller to carry the ga vias
puts "alolin_rfcore: wiring"
set main_gate [gate_frame $main 0]
gate_frame $cascode 0
set gate_straps {}
foreach name $units {
    dict set gate_straps $name [gate_frame [dict get $row $name] 0.37]
}

# Strap sources and drains; x takes the inner (odd) stripes of M1 and the units, so the gate bar
# over the left guard ring lies next to a source stripe
set main_straps [channel_straps $main 1]
set cascode_straps [channel_straps $cascode 0]
set unit_straps {}
foreach name $units {
    dict set unit_straps $name [channel_straps [dict get $row $name] 1]
}

# Wire the diodes and dummies
set bias_join [diode $bias]
diode $replica
dummy_ties [dict get $row dummy_left]
dummy_ties [dict get $row dummy_right]

# Tie every guard ring to one vss rail between the row and Raux
set rail_y0 [expr {[dict get $raux y1] - $ring_inset - 0.115}]
set rail_y1 $row_bottom
set rail_x0 [expr {[dict get $bias cx] + [dict get $bias ring_x] - 0.115}]
rect m1 $rail_x0 $rail_y0 $row_right $rail_y1
dict for {name fet} $row {
    ring_down $fet $rail_y0
}
ring_down $main $rail_y0
ring_down $bias $rail_y0

# Join the cascode's ring to the main device's ring down their right sides
set ring_x [expr {[dict get $cascode cx] + [dict get $cascode ring_x]}]
rect m1 [expr {$ring_x - 0.115}] [expr {[dict get $main cy]}] [expr {$ring_x + 0.115}] [expr {[dict get $cascode cy]}]

# Join node x: drain band on m3, main drains up and cascode sources down on m2, unit drains up on m3
set main_x0 [dict get $main_straps x0]
set main_x1 [dict get $main_straps x1]
set last_unit [dict get $unit_straps [lindex $units end]]
rect m3 $main_x0 $band_y0 [dict get $last_unit x1] $band_y1
rect m2 $main_x0 [lindex [dict get $main_straps upper] 0] $main_x1 $band_y1
via_area via2 [expr {$main_x0 + 0.1}] [expr {$band_y0 + 0.1}] [expr {$main_x1 - 0.1}] [expr {$band_y1 - 0.1}]
set cascode_x0 [dict get $cascode_straps x0]
set cascode_x1 [dict get $cascode_straps x1]
rect m2 $cascode_x0 $band_y0 $cascode_x1 [lindex [dict get $cascode_straps lower] 1]
foreach name $units {
    set straps [dict get $unit_straps $name]
    lassign [dict get $straps upper] y0 y1
    set x0 [dict get $straps x0]
    set x1 [dict get $straps x1]
    rect via2 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    rect m3 $x0 $y0 $x1 $band_y1
}

# Bring node d up to the top edge
rect m2 $cascode_x0 [lindex [dict get $cascode_straps upper] 0] $cascode_x1 $cell_top

# Join node sa: unit sources down to a band over the upper plate of Raux
set sa_x0 [expr {min([dict get [dict get $unit_straps [lindex $units 0]] x0], [lindex $upper_plate 0])}]
set sa_x1 [expr {max([dict get $last_unit x1], [lindex $upper_plate 2])}]
set sa_y0 [lindex $upper_plate 1]
rect m2 $sa_x0 $sa_y0 $sa_x1 $row_bottom
foreach name $units {
    set straps [dict get $unit_straps $name]
    rect m2 [dict get $straps x0] $row_bottom [dict get $straps x1] [lindex [dict get $straps lower] 1]
}
lassign $upper_plate x0 y0 x1 y1
rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
via_area via2 [expr {$sa_x0 + 0.1}] [expr {$sa_y0 + 0.1}] [expr {$sa_x1 - 0.1}] [expr {$row_bottom - 0.1}]

# Join node s: main sources straight down, then across to the lower plate of Raux and below it
lassign $lower_plate x0 y0 x1 y1
rect m2 $main_x0 [expr {$y0 - $s_band_extra}] $x1 $y1
rect m2 $main_x0 $y0 $main_x1 [lindex [dict get $main_straps lower] 1]
rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
via_area via2 [expr {$main_x0 + 0.1}] [expr {$y0 - $s_band_extra + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
via_area via2 [expr {$main_x0 + 0.1}] [expr {$y1 - 0.1}] [expr {$main_x1 - 0.1}] [expr {[dict get $main y0] - 0.4}]

# Join node ga: m2 bus over the upper gate straps of the units
set strap [dict get $gate_straps [lindex $units 0]]
set ga_y0 [expr {[lindex $strap 1] + 0.17}]
set ga_y1 [expr {[lindex $strap 3] - 0.07}]
rect m2 [lindex $strap 0] $ga_y0 [expr {$row_right + 1.0}] $ga_y1
foreach name $units {
    lassign [dict get $gate_straps $name] x0 y0 x1 y1
    rect via1 [expr {$x0 + 0.3}] [expr {$ga_y0 + 0.03}] [expr {$x1 - 0.05}] [expr {$ga_y1 - 0.03}]
}

# Bring node vrep from the replica's drain up to the top edge on m4
set x [stripe_x $replica 0]
set y [dict get $replica cy]
stripe_via $x [expr {$y - 0.4}] [expr {$y + 0.4}]
rect m2 [expr {$x - 0.2}] [expr {$y - 0.45}] [expr {$x + 0.2}] [expr {$y + 0.45}]
rect m3 [expr {$x - 0.22}] [expr {$y - 0.4}] [expr {$x + 0.22}] [expr {$y + 0.4}]
rect via2 [expr {$x - 0.14}] [expr {$y - 0.3}] [expr {$x + 0.14}] [expr {$y + 0.3}]
rect via3 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] $cell_top

# Label the ports in the order of the schematic
set main_left [expr {[dict get $main cx] - [dict get $main ring_x]}]
label_port g 1 m1 [expr {$main_left - 0.085}] [lindex $main_gate 1] [expr {$main_left + 0.085}] [lindex $main_gate 3]
label_port ga 2 m2 [expr {$row_right + 0.2}] $ga_y0 [expr {$row_right + 1.0}] $ga_y1
label_port x 3 m3 $main_x0 $band_y0 [dict get $last_unit x1] $band_y1
label_port s 4 m2 $main_x0 [expr {[lindex $lower_plate 1] - $s_band_extra}] [lindex $lower_plate 2] [lindex $lower_plate 1]
label_port sa 5 m2 $sa_x0 $sa_y0 $sa_x1 $row_bottom
label_port d 6 m2 $cascode_x0 [expr {$cell_top - 0.5}] $cascode_x1 $cell_top
label_port vbm_o 7 m1 {*}$bias_join
label_port vrep 8 m4 [expr {$x - 0.3}] [expr {$cell_top - 0.5}] [expr {$x + 0.3}] $cell_top
set cascode_left [expr {[dict get $cascode cx] - [dict get $cascode ring_x]}]
label_port vdd 9 m1 [expr {$cascode_left - 0.085}] [expr {[dict get $cascode cy] - 0.5}] [expr {$cascode_left + 0.085}] [expr {[dict get $cascode cy] + 0.5}]
label_port vss 10 m1 $rail_x0 $rail_y0 $row_right $rail_y1

# Report the outline and write the cell
select top cell
lassign [measured_box] x0 y0 x1 y1
puts [format "alolin_rfcore: %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]
file mkdir $out_dir
cd $out_dir
writeall force
gds write $cell.gds
quit -noprompt

# alolin_rfcore layout

# Sizes in um, as in the schematic of alolin_rfcore
set main_length 0.15
set main_finger_width 1.0
set main_fingers 70
set bias_fingers 8
set cascode_length 0.15
set cascode_finger_width 2.5
set cascode_fingers 60
set aux_length 0.18
set aux_finger_width 4.55
set aux_fingers 11
set aux_units 6
set replica_fingers 2
set dummy_fingers 2
set raux_width 60.0
set raux_length 3.0
set raux_end 0.2

# Spacing in um. Device outlines stay 0.5 apart to clear the 0.38 um implant spacing.
set device_gap 0.5
set bar_gap 1.2
set rail_gap 0.6
set band_height 1.0
set band_clearance 0.4
set strap_gap 0.15
set leg_width 1.0
set leg_pitch 8.0
set s_band_extra 3.0

# Gate rows of the RF devices, measured out from the diffusion edge. The guard ring is moved
# out (set_y_to_guard) to make room for a tall strap, because the strap is fed from one end.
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
set strap_end [expr {$strap_start + $strap_height}]
set rf_ring_space [expr {round(($strap_end + $ring_clearance - $poly_reach) * 200.0) / 200.0}]
set padded_ring_space [expr {$rf_ring_space + $poly_reach - $pad_reach}]
set plain_ring_space [expr {[dict get $rules diff_gate_space] + [dict get $rules diff_surround] + $contact / 2.0}]

# Read the shared device helpers
source layout/generators.tcl

# Run a stripe's m1 out to a gate contact row
proc stripe_to_row {fet index side} {
    global stripe_half_width pad_half_height
    set x [stripe_x $fet $index]
    lassign [span [side_y $fet $side -0.1] [expr {[pad_y $fet $side] + ($side eq "top" ? 1 : -1) * $pad_half_height}]] y0 y1
    rect m1 [expr {$x - $stripe_half_width}] $y0 [expr {$x + $stripe_half_width}] $y1
}

# Join a finger's gate contact to a stripe beside it on m1
proc pad_to_stripe {fet finger index side} {
    global stripe_half_width pad_half_height pad_half_width
    set y [pad_y $fet $side]
    lassign [span [finger_x $fet $finger] [stripe_x $fet $index]] x0 x1
    rect m1 [expr {$x0 - $pad_half_width}] [expr {$y - $pad_half_height}] [expr {$x1 + $pad_half_width}] [expr {$y + $pad_half_height}]
    stripe_to_row $fet $index $side
}

# Find the side of a finger's gate contact; the generator alternates them, starting below
proc pad_side {finger} {
    return [expr {$finger % 2 == 1 ? "top" : "bottom"}]
}

# Wire a diode between dummy fingers: the inner fingers' gates and drains on every other inner
# stripe, the remaining stripes and the dummies' gates on an m2 strap to the guard ring
proc diode_with_dummies {fet dummies vss_half} {
    global stripe_half_width
    set fingers [dict get $fet fingers]
    set cy [dict get $fet cy]
    set half [expr {[dict get $fet width] / 2.0}]
    set vss_span [expr {$vss_half eq "upper" ? [list [expr {$cy + 0.15}] [expr {$cy + $half - 0.05}]] \
        : [list [expr {$cy - $half + 0.05}] [expr {$cy - 0.15}]]}]

    # Gates and drains
    set drains {}
    for {set index [expr {$dummies + 1}]} {$index < $fingers - $dummies} {incr index 2} {
        lappend drains $index
    }
    foreach side {top bottom} {
        set ends {}
        for {set finger $dummies} {$finger < $fingers - $dummies} {incr finger} {
            if {[pad_side $finger] eq $side} {
                lappend ends [expr {[finger_x $fet $finger] - 0.145}] [expr {[finger_x $fet $finger] + 0.145}]
            }
        }
        foreach index $drains {
            lappend ends [expr {[stripe_x $fet $index] - $stripe_half_width}] [expr {[stripe_x $fet $index] + $stripe_half_width}]
            stripe_to_row $fet $index $side
        }
        set y [pad_y $fet $side]
        rect m1 [tcl::mathfunc::min {*}$ends] [expr {$y - 0.105}] [tcl::mathfunc::max {*}$ends] [expr {$y + 0.105}]
    }

    # Sources and dummies
    for {set finger 0} {$finger < $dummies} {incr finger} {
        pad_to_stripe $fet $finger $finger [pad_side $finger]
        set right [expr {$fingers - 1 - $finger}]
        pad_to_stripe $fet $right [expr {$right + 1}] [pad_side $right]
    }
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

# Tie every stripe and gate contact of a lone dummy to its guard ring
proc dummy_ties {fet} {
    global stripe_half_width pad_half_height
    set cy [dict get $fet cy]
    set half [expr {[dict get $fet width] / 2.0}]
    set x0 [expr {[stripe_x $fet 0] - $stripe_half_width}]
    set x1 [expr {[dict get $fet cx] + [dict get $fet ring_x]}]
    rect m1 $x0 [expr {$cy + $half - 0.3}] $x1 [expr {[pad_y $fet top] + $pad_half_height}]
    rect m1 $x0 [expr {[pad_y $fet bottom] - $pad_half_height}] $x1 [expr {$cy - $half + 0.3}]
}

# Strap the top and bottom sides of a guard ring on m1, clear of the gate bar on its left.
# The generator puts m1 on the right side only, and the li sides alone put up to 100 ohm
# between the ring and the bulk of the fingers furthest from it.
proc ring_metal {fet} {
    set left [expr {[dict get $fet cx] - [dict get $fet ring_x]}]
    set right [expr {[dict get $fet cx] + [dict get $fet ring_x]}]
    foreach y [list [expr {[dict get $fet cy] + [dict get $fet ring_y]}] [expr {[dict get $fet cy] - [dict get $fet ring_y]}]] {
        rect mcon [expr {$left + 0.46}] [expr {$y - 0.085}] [expr {$right - 0.4}] [expr {$y + 0.085}]
        rect m1 [expr {$left + 0.4}] [expr {$y - 0.115}] $right [expr {$y + 0.115}]
    }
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

# Place the row left to right. Each unit keeps a gap on its left for its gate bar, and so does the
# replica, to keep the units symmetric about it.
puts "alolin_rfcore: placing [llength $row_names] devices in the auxiliary row"
set cursor 0.0
set row {}
foreach name $row_names {
    switch -glob $name {
        dummy_* {set fet [place_fet $name $aux_length $aux_finger_width 1 $padded_ring_space]}
        M3r {
            set fet [place_fet $name $aux_length $aux_finger_width [expr {$replica_fingers + 2 * $dummy_fingers}] $padded_ring_space]
            set cursor [expr {$cursor + $bar_gap - $device_gap}]
        }
        default {
            set fet [place_fet $name $aux_length $aux_finger_width $aux_fingers $rf_ring_space 0]
            set cursor [expr {$cursor + $bar_gap - $device_gap}]
        }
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

# Stop if the units' centroid is off the replica's centre by more than a grid step
set centroid_x 0.0
set centroid_y 0.0
foreach name $units {
    set centroid_x [expr {$centroid_x + [dict get [dict get $row $name] cx] / [llength $units]}]
    set centroid_y [expr {$centroid_y + [dict get [dict get $row $name] cy] / [llength $units]}]
}
set offset_x [expr {$centroid_x - [dict get $replica cx]}]
set offset_y [expr {$centroid_y - [dict get $replica cy]}]
if {abs($offset_x) > 0.0051 || abs($offset_y) > 0.0051} {
    error [format "alolin_rfcore: the M3 units' centroid is %.3f, %.3f um off the replica's centre" $offset_x $offset_y]
}
puts [format "alolin_rfcore: M3 centroid %.3f, %.3f um from M3r" [expr {abs($offset_x) < 0.0005 ? 0.0 : $offset_x}] \
    [expr {abs($offset_y) < 0.0005 ? 0.0 : $offset_y}]]

# Place the main device and its bias diode left of the row, tops level with it
puts "alolin_rfcore: placing M1, Mb1, M2 and Raux"
set main [place_fet M1 $main_length $main_finger_width $main_fingers $rf_ring_space 0]
set main [put $main [expr {$row_left - $device_gap - [dict get $main outer_width]}] \
    [expr {$row_top - [dict get $main outer_height] / 2.0}]]
set bias [place_fet Mb1 $main_length $main_finger_width [expr {$bias_fingers + 2 * $dummy_fingers}] $plain_ring_space]
set bias [put $bias [expr {[dict get $main x0] - $bar_gap - [dict get $bias outer_width]}] [dict get $main cy]]

# Reserve the drain band for x above the main device and the row
set band_y0 [expr {max($row_top, [dict get $main y1]) + $band_clearance}]
set band_y1 [expr {$band_y0 + $band_height}]

# Place the cascode above the band, right edges level with the main device
set cascode [place_fet M2 $cascode_length $cascode_finger_width $cascode_fingers $rf_ring_space 0]
set cascode [put $cascode [expr {[dict get $main x1] - [dict get $cascode outer_width]}] \
    [expr {$band_y1 + $band_clearance + [dict get $cascode outer_height] / 2.0}]]
set cell_top [dict get $cascode y1]

# Place Raux under the row, centred on the replica but never under the main device.
# The generator clamps res_generic_po to 1.65 um long, so lmin is lowered to draw the schematic's length.
# Its end contacts are moved in to raux_end from the body, because at the generator's 1.985 um the
# unsilicided poly between them added about 4.6 ohm at each end, in series with the 2.5 ohm of Raux.
set raux [place sky130_fd_pr__res_generic_po Raux \
    [list w $raux_width l $raux_length lmin $raux_length res_to_endcont $raux_end guard 1 viagt 100]]
set raux [put $raux [expr {max($row_left, [dict get $replica cx] - [dict get $raux outer_width] / 2.0)}] \
    [expr {$row_bottom - $rail_gap - [dict get $raux outer_height] / 2.0}]]

# Find the end plates of Raux and widen them on m1 towards its guard ring for the via1 arrays
set raux_cx [dict get $raux cx]
set raux_cy [dict get $raux cy]
set plate_reach [expr {[dict get $raux ring_y] - 0.5}]
set plate_span [expr {[dict get $raux ring_x] - 0.5}]
set upper_plate [probe m1 [expr {$raux_cx - $plate_span}] [expr {$raux_cy + $raux_length / 2.0}] \
    [expr {$raux_cx + $plate_span}] [expr {$raux_cy + $plate_reach}]]
set lower_plate [probe m1 [expr {$raux_cx - $plate_span}] [expr {$raux_cy - $plate_reach}] \
    [expr {$raux_cx + $plate_span}] [expr {$raux_cy - $raux_length / 2.0}]]
set plate_edge [expr {[dict get $raux ring_y] - 0.265}]
lset upper_plate 3 [expr {$raux_cy + $plate_edge}]
lset lower_plate 1 [expr {$raux_cy - $plate_edge}]
rect m1 {*}$upper_plate
rect m1 {*}$lower_plate

# Contact the RF gates at both ends and join each device's two rows by a bar on its left
puts "alolin_rfcore: wiring"
set main_rows [gate_rows $main]
set main_bar [gate_bar $main $main_rows [expr {$bar_gap - 0.5}]]
set cascode_rows [gate_rows $cascode]
set cascode_bar [gate_bar $cascode $cascode_rows 1.0]
set unit_rows {}
foreach name $units {
    set fet [dict get $row $name]
    dict set unit_rows $name [gate_rows $fet]
    gate_bar $fet [dict get $unit_rows $name] [expr {$bar_gap - 0.5}]
}

# Strap the guard rings of M1 and M2 only, because strapped unit rings added capacitance at ga
# and no noise gain
foreach fet [list $main $cascode] {
    ring_metal $fet
}

# Join node ga: m2 along both gate rows of the whole row, fed from the middle
set first_unit [dict get $unit_rows [lindex $units 0]]
set last_unit_rows [dict get $unit_rows [lindex $units end]]
set ga_rows {}
foreach side {top bottom} {
    set y0 [lindex [dict get $first_unit $side] 1]
    set y1 [lindex [dict get $first_unit $side] 3]
    set x0 [expr {[dict get [dict get $row [lindex $units 0]] x0] - $bar_gap + 0.5}]
    set x1 [lindex [dict get $last_unit_rows $side] 2]
    rect m2 $x0 $y0 $x1 $y1
    dict set ga_rows $side [list $x0 $y0 $x1 $y1]
}

# Strap sources and drains. M1's fingers are too short for the m3 plates' spacing, so its
# m2 straps reach past the diffusion and carry the via2 strips at their outer edges.
set main_straps [channel_straps $main 1]
set cascode_straps [channel_straps $cascode 0]
set unit_straps {}
foreach name $units {
    dict set unit_straps $name [channel_straps [dict get $row $name] 1]
}

# Wire the diodes and lone dummies
set bias_drains [diode_with_dummies $bias $dummy_fingers upper]
set replica_drains [diode_with_dummies $replica $dummy_fingers lower]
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

# Join node x: drain band on m3, main and unit drains up and cascode sources down on m3
set main_x0 [dict get $main_straps x0]
set main_x1 [dict get $main_straps x1]
set main_cy [dict get $main cy]
set last_unit [dict get $unit_straps [lindex $units end]]
rect m3 $main_x0 $band_y0 [dict get $last_unit x1] $band_y1
strap_plate $main_straps upper $band_y1 [list [expr {$main_cy + 0.225}] [expr {$main_cy + 0.505}]]
strap_plate $cascode_straps lower $band_y0 [outer_span $cascode_straps lower]
foreach name $units {
    set straps [dict get $unit_straps $name]
    strap_plate $straps upper $band_y1 [outer_span $straps upper]
}

# Bring node d up to the top edge on m3
set d_legs [strap_plate $cascode_straps upper $cell_top [outer_span $cascode_straps upper]]

# Join node sa: unit sources down on m3 to a band over the upper plate of Raux
set sa_x0 [expr {min([dict get [dict get $unit_straps [lindex $units 0]] x0], [lindex $upper_plate 0])}]
set sa_x1 [expr {max([dict get $last_unit x1], [lindex $upper_plate 2])}]
set sa_y0 [lindex $upper_plate 1]
set sa_y1 [expr {$row_bottom - 0.3}]
rect m2 $sa_x0 $sa_y0 $sa_x1 $sa_y1
foreach name $units {
    set straps [dict get $unit_straps $name]
    strap_plate $straps lower $sa_y0 [outer_span $straps lower]
}
lassign $upper_plate x0 y0 x1 y1
rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
via_area via2 [expr {$sa_x0 + 0.1}] [expr {$sa_y0 + 0.1}] [expr {$sa_x1 - 0.1}] [expr {$sa_y1 - 0.1}]

# Join node s: main sources down on m3, then across to the lower plate of Raux and below it
lassign $lower_plate x0 y0 x1 y1
rect m2 $main_x0 [expr {$y0 - $s_band_extra}] $x1 $y1
rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
via_area via2 [expr {$main_x0 + 0.1}] [expr {$y0 - $s_band_extra + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
strap_plate $main_straps lower [expr {$y1 - 0.1}] [list [expr {$main_cy - 0.505}] [expr {$main_cy - 0.225}]]

# Bring node vrep from the replica's drain up to the top edge on m4
set x [stripe_x $replica [lindex $replica_drains 0]]
set y [expr {[dict get $replica cy] + 0.8}]
stripe_via $x [expr {$y - 0.4}] [expr {$y + 0.4}]
rect m2 [expr {$x - 0.2}] [expr {$y - 0.45}] [expr {$x + 0.2}] [expr {$y + 0.45}]
rect m3 [expr {$x - 0.22}] [expr {$y - 0.4}] [expr {$x + 0.22}] [expr {$y + 0.4}]
rect via2 [expr {$x - 0.14}] [expr {$y - 0.3}] [expr {$x + 0.14}] [expr {$y + 0.3}]
rect via3 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] $cell_top

# Give vdd its own pad at the top left; no device of the core uses it since M2's gate moved to vcas
set vdd_x0 [expr {[dict get $cascode x0] - 2.0}]
rect m1 $vdd_x0 [expr {$cell_top - 0.5}] [expr {$vdd_x0 + 1.0}] $cell_top

# Label the ports in the order of the schematic
lassign [dict get $ga_rows top] ga_x0 ga_y0 ga_x1 ga_y1
set ga_x [dict get $replica cx]
label_port g 1 m1 {*}$main_bar
label_port ga 2 m2 [expr {$ga_x - 0.5}] $ga_y0 [expr {$ga_x + 0.5}] $ga_y1
label_port x 3 m3 $main_x0 $band_y0 [dict get $last_unit x1] $band_y1
label_port s 4 m2 $main_x0 [expr {[lindex $lower_plate 1] - $s_band_extra}] [lindex $lower_plate 2] [lindex $lower_plate 1]
label_port sa 5 m2 $sa_x0 $sa_y0 $sa_x1 $sa_y1
label_port d 6 m3 [lindex $d_legs 0 0] [expr {$cell_top - 0.5}] [lindex $d_legs 0 1] $cell_top
set x [stripe_x $bias [lindex $bias_drains 0]]
set y [pad_y $bias bottom]
label_port vbm_o 7 m1 [expr {$x - 0.115}] [expr {$y - 0.105}] [expr {$x + 0.115}] [expr {$y + 0.105}]
set x [stripe_x $replica [lindex $replica_drains 0]]
label_port vrep 8 m4 [expr {$x - 0.3}] [expr {$cell_top - 0.5}] [expr {$x + 0.3}] $cell_top
label_port vcas 9 m1 {*}$cascode_bar
label_port vdd 10 m1 $vdd_x0 [expr {$cell_top - 0.5}] [expr {$vdd_x0 + 1.0}] $cell_top
label_port vss 11 m1 $rail_x0 $rail_y0 $row_right $rail_y1

# Report each RF gate's resistance from the drawing, then the outline
set main_length_fed [expr {[lindex [dict get $main_rows top] 2] - [lindex $main_bar 0]}]
report_gate M1 $main 1 $main_length_fed $strap_height 0.0
set cascode_length_fed [expr {[lindex [dict get $cascode_rows top] 2] - [lindex $cascode_bar 0]}]
report_gate M2 $cascode 1 $cascode_length_fed $strap_height 0.0
report_gate M3 [dict get $row [lindex $units 0]] [llength $units] [expr {($ga_x1 - $ga_x0) / 4.0}] $strap_height 0.0
select top cell
lassign [measured_box] x0 y0 x1 y1
puts [format "alolin_rfcore: %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]

# Write each device's diffusion context for the LOD run: per-finger SA of the leftmost finger, SD, NF
file mkdir $out_dir
set context [open $out_dir/$cell.lod w]
puts $context "# device fingers first_finger active w l sa sd"
foreach name [list M1 Mb1 M2 {*}$units M3r] {
    switch $name {
        M1 {set fet $main; set active [list 0 $main_fingers]}
        M2 {set fet $cascode; set active [list 0 $cascode_fingers]}
        Mb1 {set fet $bias; set active [list $dummy_fingers $bias_fingers]}
        M3r {set fet $replica; set active [list $dummy_fingers $replica_fingers]}
        default {set fet [dict get $row $name]; set active [list 0 $aux_fingers]}
    }
    set gate_left [expr {[finger_x $fet 0] - [dict get $fet length] / 2.0}]
    set diffusion [probe ndiff,ndc,nfet [expr {[stripe_x $fet 0] - 0.4}] [expr {[dict get $fet cy] - 0.1}] \
        [expr {[stripe_x $fet 0] + 0.01}] [expr {[dict get $fet cy] + 0.1}]]
    set sa [expr {$gate_left - [lindex $diffusion 0]}]
    set sd [expr {[dict get $fet pitch] - [dict get $fet length]}]
    puts $context [format "%s %d %d %d %.3f %.3f %.3f %.3f" $name [dict get $fet fingers] {*}$active \
        [dict get $fet width] [dict get $fet length] $sa $sd]
}
close $context

# Write the cell
cd $out_dir
writeall force
gds write $cell.gds
quit -noprompt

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

# Read the shared device helpers
source layout/generators.tcl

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

# The cell bias of the RF core: the mid-rail divider with its regulator
# (xschem/bias_divider.sch) and the body tap (xschem/body_tap.sch), drawn as
# in the core before the isolated one, in that core's coordinates. Sourced by
# layout/rf_core.tcl, which sets the sizes and the drawing choices and places
# the cell; its ends in the core are the bias rail (Metal2 at rail_y), the vdd
# rail (Metal3 at vdd_rail), the tap's level (Metal3 at level_y, level_x) and
# the vss sheet under its capacitor row.

# MID-RAIL BIAS
# The divider halves in two series pieces each, interleaved (upper, lower,
# upper, lower) about x = 0. The long reference and follower-gate resistors are
# meanders of equal pieces, the follower gate one left of the divider, the
# follower and its diode at the right.
load bias -quiet
set rail_y -27.0 ;# bias rail on Metal2
set rail_left -262.0
set divider_top -44.0
set follower_start -12.0
set vdd_rail [expr {$divider_top + 1.5}]
set follower_rail [expr {$divider_top + 2.7}]
set piece [expr {$divider_l / 2.0}]
foreach name {upper_1 lower_1 upper_2 lower_2} x {-6.0 -2.0 2.0 6.0} {
    set divider($name) [hang rhigh divider_$name $divider_w $piece $x $divider_top]
}
set bottom_y [lindex $divider(upper_1) 1 1]
foreach name {upper_1 upper_2} {
    set x [lindex $divider($name) 1 0]
    rect metal2 [expr {$x - 0.18}] $bottom_y [expr {$x + 0.18}] [expr {$bottom_y - 2.5}]
    rect metal2 [expr {$x - 0.3}] [expr {$bottom_y - 2.7}] [expr {$x + 0.3}] [expr {$bottom_y - 2.1}]
    rect via2 [expr {$x - 0.1}] [expr {$bottom_y - 2.5}] [expr {$x + 0.1}] [expr {$bottom_y - 2.3}]
}
rect metal3 [expr {[lindex $divider(upper_1) 1 0] - 0.4}] [expr {$bottom_y - 2.8}] [expr {[lindex $divider(upper_2) 1 0] + 0.4}] [expr {$bottom_y - 2.0}]
foreach name {lower_1 lower_2} {
    lassign [lindex $divider($name) 1] x y
    stack [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] 2 4
}
rect metal4 [lindex $divider(lower_1) 1 0] [expr {$bottom_y - 0.5}] [lindex $divider(lower_2) 1 0] [expr {$bottom_y + 0.5}]
rect metal2 [lindex $divider(lower_1) 0 0] [expr {$divider_top - 0.2}] [lindex $divider(upper_2) 0 0] [expr {$divider_top + 0.2}]

set follower_chain [chain rhigh follower_gate $reference_w $follower_gate_l [pieces $follower_gate_l $piece_length] \
    $follower_start -2.6 $divider_top]
set upper_pieces [pieces $reference_upper_l $piece_length even]
set upper_chain [chain rhigh reference_upper $reference_w $reference_upper_l $upper_pieces 10.0 2.6 $divider_top]
set lower_x [expr {10.0 + $upper_pieces * 2.6}]
set lower_pieces [pieces $reference_lower_l $piece_length odd] ;# ends at the bottom, clear of the reference strap over its top pads
set lower_chain [chain rhigh reference_lower $reference_w $reference_lower_l $lower_pieces $lower_x 2.6 $divider_top]
lassign [lindex $upper_chain 1] x1 y1
lassign [lindex $lower_chain 0] x2 y2
rect metal2 $x1 [expr {$y1 - 0.18}] $x2 [expr {$y1 + 0.18}]
set reference [lindex $lower_chain 0]

# vdd rail on Metal3, follower gate rail on Metal4
set vdd_ends [list [lindex $divider(upper_1) 0] [lindex $follower_chain 0] [lindex $upper_chain 0]]
set follower_x [expr {$lower_x + $lower_pieces * 2.6 + 8.0}]
rect metal3 [expr {[lindex $follower_chain 0 0] - 0.4}] [expr {$vdd_rail - 0.3}] [expr {$follower_x}] [expr {$vdd_rail + 0.3}]
foreach end $vdd_ends {
    lassign $end x y
    rect metal2 [expr {$x - 0.18}] $y [expr {$x + 0.18}] [expr {$vdd_rail + 0.3}]
    rect via2 [expr {$x - 0.1}] [expr {$vdd_rail - 0.1}] [expr {$x + 0.1}] [expr {$vdd_rail + 0.1}]
}
lassign [lindex $follower_chain 1] x y
stack [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] 2 4
rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$follower_rail + 0.3}]
rect metal4 [expr {$x - 0.3}] [expr {$follower_rail - 0.3}] [expr {$follower_x}] [expr {$follower_rail + 0.3}]

# follower and diode, single fingers
proc single {name w l x y} {
    set parameters [sg13g2::sg13_hv_nmos_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters viagate 0
    place sg13_hv_nmos $name $parameters $x $y
    centre $name $x $y
    set half [expr {($l + 0.38) / 2.0}]
    return [list [expr {$x - $half}] [expr {$x + $half}] [expr {$y + $w / 2.0 + 0.115}] [expr {$y + $w / 2.0 + 0.325}]]
}
# Its gate bar runs left to a via stack that rises to the follower gate rail.
proc gate_to_rail {gate_x pad_low pad_high stack_x} {
    global follower_rail
    rect metal1 [expr {$stack_x - 0.5}] $pad_low [expr {$gate_x + 0.2}] $pad_high
    stack [expr {$stack_x - 0.5}] [expr {$pad_low - 0.3}] [expr {$stack_x + 0.5}] [expr {$pad_high + 0.3}] 1 4
    rect metal4 [expr {$stack_x - 0.3}] $pad_high [expr {$stack_x + 0.3}] $follower_rail
}
set diode_x [expr {$follower_x - 6.0}]
set diode_y [expr {$divider_top - 4.0}]
lassign [single diode $diode_w $diode_l $diode_x $diode_y] drain source low high
gate_to_rail $diode_x $low $high [expr {$drain - 1.5}]
rect metal1 [expr {$drain - 0.15}] [expr {$diode_y + $diode_w / 2.0 - 0.1}] [expr {$drain + 0.15}] $high
lassign $reference x y
rect metal2 [expr {$source - 0.1}] $diode_y [expr {$source + 0.1}] [expr {$y + 0.9}]
rect metal2 $x [expr {$y + 0.5}] [expr {$source + 0.1}] [expr {$y + 0.9}]
rect metal2 [expr {$x - 0.18}] $y [expr {$x + 0.18}] [expr {$y + 0.9}]

set follower_y [expr {$divider_top - 4.0 - $follower_w / 2.0}]
lassign [single follower $follower_w $follower_l $follower_x $follower_y] drain source low high
gate_to_rail $follower_x $low $high [expr {$drain - 1.5}]
rect metal2 [expr {$drain - 0.1}] $follower_y [expr {$drain + 0.1}] [expr {$vdd_rail + 0.3}]
rect via2 [expr {$drain - 0.1}] [expr {$vdd_rail - 0.1}] [expr {$drain + 0.1}] [expr {$vdd_rail + 0.1}]
rect metal2 [expr {$source - 0.1}] $follower_y [expr {$source + 0.1}] $rail_y


# BODY TAP
# Its two halves hang left of the follower gate, vdd from the vdd rail to the
# level, the level down to the vss sheet, the level on Metal3 left to its
# caps' feed, where the core's level line arrives from above.
set tap_x -250.0 ;# right of the level feed, so that the vdd rail meets no level riser
set upper_pieces [pieces $tap_upper_l $piece_length even]
set tap_upper [chain rhigh tap_upper $tap_w $tap_upper_l $upper_pieces $tap_x 2.6 $divider_top]
set tap_lower [chain rhigh tap_lower $tap_w $tap_lower_l [pieces $tap_lower_l $piece_length odd] \
    [expr {$tap_x + $upper_pieces * 2.6}] 2.6 $divider_top]
lassign [lindex $tap_upper 1] x1 y1
lassign [lindex $tap_lower 0] x2 y2
rect metal2 $x1 [expr {$y1 - 0.18}] $x2 [expr {$y1 + 0.18}]
set level_x [expr {-$bias_caps / 2.0 * $cap_pitch}] ;# over the middle level cap
set level_y [expr {$divider_top - 1.4}]
via_pad $x2 $y2 2 3
hwire metal3 $x2 $level_x $level_y
rect metal3 [expr {$x2 - 0.25}] $level_y [expr {$x2 + 0.25}] $y2
lassign [lindex $tap_upper 0] x y
rect metal2 [expr {$x - 0.18}] $y [expr {$x + 0.18}] [expr {$vdd_rail + 0.3}]
rect via2 [expr {$x - 0.1}] [expr {$vdd_rail - 0.1}] [expr {$x + 0.1}] [expr {$vdd_rail + 0.1}]
rect metal3 [expr {$x - 0.4}] [expr {$vdd_rail - 0.3}] [lindex $follower_chain 0 0] [expr {$vdd_rail + 0.3}]

# CAPACITOR ROW
# The tap's level caps left, the bias caps right, every bottom plate in one
# Metal5 sheet (vss).
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set plate [expr {$cap_side / 2.0 - 0.2}]
set columns [expr {$tap_caps + $bias_caps}]
set first_column [expr {-($columns - 1) / 2.0}]
set bottom_row [expr {$divider_top - $piece_length - 12.0 - $cap_half}]
set nets [list]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {($first_column + $column) * $cap_pitch}]
    set net [expr {$column < $tap_caps ? "level" : "bias"}]
    capacitor ${net}_cap$column $cap_side $x $bottom_row
    if {$column && [lindex $nets end] eq $net} {
        rect metal6 [expr {$x - $cap_pitch + $plate}] [expr {$bottom_row - $plate}] [expr {$x - $plate}] [expr {$bottom_row + $plate}]
    }
    lappend nets $net
}
set row_top [expr {$bottom_row + $cap_half}]
set bias_left [expr {$first_column * $cap_pitch - $cap_half - 4.0}]
set bias_right [expr {-$bias_left}]
set sheet_bottom 34.0 ;# a vss strip over the regulator
set regulator_left 268.0 ;# nothing else stands above the bias rail's stacks
rect metal5 $bias_left [expr {$bottom_row - $cap_half}] $bias_right [expr {$row_top + 4.0}]
rect metal5 $regulator_left $sheet_bottom 340.0 [expr {$sheet_bottom + 4.0}]
rect metal5 336.0 $row_top 340.0 [expr {$sheet_bottom + 4.0}]

# bias from the rail to the divider and the caps, in the gaps between bias caps
rect metal2 $rail_left [expr {$rail_y - 0.5}] [expr {-$rail_left}] [expr {$rail_y + 0.5}]
set first_gap [expr {$tap_caps + 0.5 - ($columns - 1) / 2.0}] ;# between the first two bias caps
set drops [lmap gap {0 1 2} {expr {($first_gap + $gap) * $cap_pitch}}]
if {[lsearch -real $drops 0.0] < 0} {
    error "no bias drop over the divider at x = 0"
}
foreach x $drops {
    stack [expr {$x - 1.5}] [expr {$rail_y - 1.0}] [expr {$x + 1.5}] [expr {$rail_y + 1.0}] 2 6
    rect metal6 [expr {$x - 1.0}] $rail_y [expr {$x + 1.0}] $bottom_row
}
stack -1.5 [expr {$divider_top - 1.5}] 1.5 [expr {$divider_top + 0.5}] 2 6

# level down to its caps
stack [expr {$level_x - 1.0}] [expr {$level_y - 1.0}] [expr {$level_x + 1.0}] [expr {$level_y + 1.0}] 3 6
rect metal6 [expr {$level_x - 1.0}] $level_y [expr {$level_x + 1.0}] $bottom_row

# divider, reference and tap feet to the vss sheet
foreach end [list [lindex $divider(lower_2) 0] [lindex $lower_chain 1] [lindex $tap_lower 1]] {
    lassign $end x y
    stack [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}] 2 5
    rect metal5 [expr {$x - 0.8}] $y [expr {$x + 0.8}] $row_top
}

# REGULATOR
# Resistors hang from the divider's height at the right, each a meander with
# its ends on top (and its vss foot at the bottom). Four metal4 lines above
# them run to the devices, which sit above the bias rail at the right, with
# the mid-rail cap beside them.
# The source and drain Metal2 covers only part of each finger, clear of the
# gates' Metal2 bars, which the generator draws 0.1 um from a full-length one.
proc device {kind name w l nf conn cover x y} {
    set parameters [sg13g2::sg13_hv_${kind}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 1
    dict set parameters conn_gates $conn
    dict set parameters viasrc $cover
    dict set parameters viadrn $cover
    place sg13_hv_$kind $name $parameters $x $y
    centre $name $x $y
}
# column x of a device's source or drain, counted from the left
proc column_x {x l nf index} {
    return [expr {$x + ($index - $nf / 2.0) * ($l + 0.38)}]
}

set chain_top $divider_top
# The lines step down as their risers step right, so no riser crosses a line.
set line_y(mirror) -36.9
set line_y(current) -38.1
set line_y(mid) -39.3
set line_y(drive) -40.5 ;# the only one under the RX loop switch
set chains(load) [chain rhigh load $divider_w $load_l 36 114.0 2.6 $chain_top]
set chains(mid_upper) [chain rhigh mid_upper $divider_w $mid_l 10 210.2 2.6 $chain_top]
set chains(mid_lower) [chain rhigh mid_lower $divider_w $mid_l 9 236.2 2.6 $chain_top]
set chains(current) [chain rhigh current $divider_w $current_l 11 262.2 2.6 $chain_top]
lassign [lindex $chains(mid_upper) 1] x1 y1
lassign [lindex $chains(mid_lower) 0] x2 y2
rect metal2 $x1 [expr {$y1 - 0.18}] $x2 [expr {$y1 + 0.18}]

# vdd rail on to the regulator, the upper mid-rail half's top on it
set vdd_riser 272.0
hwire metal3 $follower_x $vdd_riser $vdd_rail
lassign [lindex $chains(mid_upper) 0] x y
rect metal2 [expr {$x - 0.18}] $y [expr {$x + 0.18}] [expr {$vdd_rail + 0.3}]
rect via2 [expr {$x - 0.1}] [expr {$vdd_rail - 0.1}] [expr {$x + 0.1}] [expr {$vdd_rail + 0.1}]

# pads up to their lines
foreach {net end} [list drive [lindex $chains(load) 0] mirror [lindex $chains(load) 1] \
        mid [lindex $chains(mid_upper) 1] current [lindex $chains(current) 0]] {
    lassign $end x y
    rect metal2 [expr {$x - 0.18}] $y [expr {$x + 0.18}] $line_y($net)
    via_pad $x $line_y($net) 2 4
}
foreach end [list [lindex $chains(mid_lower) 1] [lindex $chains(current) 1]] {
    lassign $end x y
    stack [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}] 2 5
    rect metal5 [expr {$x - 0.8}] $y [expr {$x + 0.8}] $row_top
}

# devices
set mirrors_x 284.0 ;# pMOS 2 / 2: current reference, tail, source
set mirrors_y 24.0
set pair_x 277.0 ;# pMOS 10 / 1 pair
set pair_y 10.0
set nmirror_x 286.0 ;# nMOS 2 / 0.45 mirror
set nmirror_y 12.0
set sink_x 286.0 ;# nMOS 2 / 0.45 sink
set sink_y 2.0
device pmos mirrors 2 2 7 1 50 $mirrors_x $mirrors_y
device pmos pair 10 1 2 0 80 $pair_x $pair_y
device nmos nmirror 2 0.45 2 1 50 $nmirror_x $nmirror_y
device nmos sink 2 0.45 4 1 50 $sink_x $sink_y

set riser(vdd) $vdd_riser
set riser(mirror) 281.0
set riser(drive) 282.0
set riser(bias) 290.5
set riser(current) [column_x $mirrors_x 2 7 7]
set riser(vss) 295.5
set riser(mid) 313.0
set riser(drive_low) 318.0 ;# right of the others below the rail, back left above it
set drive_jog -20.0

# vdd: mirror sources, both wells
set vdd_turn -34.0 ;# metal3 up through the lines, metal4 above them
vwire metal3 $riser(vdd) $vdd_rail $vdd_turn
via_pad $riser(vdd) $vdd_turn 3 4
vwire metal4 $riser(vdd) $vdd_turn [expr {$mirrors_y + 0.3}]
foreach index {0 2 4 6} {
    via_pad [column_x $mirrors_x 2 7 $index] [expr {$mirrors_y + 0.5}] 2 3
}
hwire metal3 $riser(vdd) [column_x $mirrors_x 2 7 6] [expr {$mirrors_y + 0.5}]
via_pad $riser(vdd) [expr {$mirrors_y + 0.5}] 3 4
foreach {edge y} [list [expr {$mirrors_x - 8.92}] [expr {$mirrors_y - 0.6}] [expr {$pair_x - 1.97}] $pair_y] {
    rect metal1 [expr {$riser(vdd) - 0.3}] [expr {$y - 0.3}] [expr {$edge + 0.1}] [expr {$y + 0.3}]
    via_pad $riser(vdd) $y 1 4
}

# tail: mirror column 1 to the pair's common source
via_pad [column_x $mirrors_x 2 7 1] [expr {$mirrors_y - 0.5}] 2 4
vwire metal4 [column_x $mirrors_x 2 7 1] [expr {$mirrors_y - 0.5}] $nmirror_y
hwire metal4 [column_x $mirrors_x 2 7 1] $pair_x $nmirror_y
via_pad $pair_x $nmirror_y 2 4

# bias: mirror columns 3 and 5, sink drains, the pair's bias gate, the rail
rect metal2 [expr {-$rail_left - 1.0}] [expr {$rail_y - 0.5}] [expr {$riser(bias) + 0.5}] [expr {$rail_y + 0.5}]
via_pad $riser(bias) $rail_y 2 4
vwire metal4 $riser(bias) $rail_y [expr {$mirrors_y - 0.5}]
foreach index {3 5} {
    via_pad [column_x $mirrors_x 2 7 $index] [expr {$mirrors_y - 0.5}] 2 3
}
hwire metal3 [column_x $mirrors_x 2 7 3] $riser(bias) [expr {$mirrors_y - 0.5}]
via_pad $riser(bias) [expr {$mirrors_y - 0.5}] 3 4
foreach index {1 3} {
    via_pad [column_x $sink_x 0.45 4 $index] [expr {$sink_y - 0.5}] 2 3
}
hwire metal3 [column_x $sink_x 0.45 4 1] $riser(bias) [expr {$sink_y - 0.5}]
via_pad $riser(bias) [expr {$sink_y - 0.5}] 3 4
set gate_x [expr {$pair_x - 0.69}] ;# left gate, top pad
via_pad $gate_x [expr {$pair_y + 5.22}] 2 3
vwire metal3 $gate_x [expr {$pair_y + 5.22}] 18.5
hwire metal3 $gate_x $riser(bias) 18.5
via_pad $riser(bias) 18.5 3 4

# mirror: pair column 0, the mirror diode and its gates, the load's far end
set x [column_x $nmirror_x 0.45 2 0]
rect metal2 [expr {$x - 0.25}] [expr {$nmirror_y + 0.25}] [expr {$x + 0.25}] [expr {$nmirror_y + 1.365}]
rect metal2 $x [expr {$nmirror_y + 1.075}] [expr {$x + 0.53}] [expr {$nmirror_y + 1.365}] ;# onto the first gate's pad
via_pad $x [expr {$nmirror_y + 0.5}] 2 3
hwire metal3 $riser(mirror) $x [expr {$nmirror_y + 0.5}]
via_pad $riser(mirror) [expr {$nmirror_y + 0.5}] 3 4
via_pad [column_x $pair_x 1 2 0] [expr {$pair_y - 1.5}] 2 3
hwire metal3 [column_x $pair_x 1 2 0] $riser(mirror) [expr {$pair_y - 1.5}]
via_pad $riser(mirror) [expr {$pair_y - 1.5}] 3 4
vwire metal4 $riser(mirror) $line_y(mirror) [expr {$nmirror_y + 0.5}]
hwire metal4 [lindex $chains(load) 1 0] $riser(mirror) $line_y(mirror)

# drive: pair column 2, the mirror output, the sink gates, the load's near end
via_pad [column_x $pair_x 1 2 2] [expr {$pair_y - 3.0}] 2 3
hwire metal3 [column_x $pair_x 1 2 2] $riser(drive) [expr {$pair_y - 3.0}]
via_pad $riser(drive) [expr {$pair_y - 3.0}] 3 4
set x [column_x $nmirror_x 0.45 2 2]
via_pad $x [expr {$nmirror_y - 0.5}] 2 3
hwire metal3 $riser(drive) 289.5 [expr {$nmirror_y - 0.5}]
via_pad $riser(drive) [expr {$nmirror_y - 0.5}] 3 4
rect metal2 [column_x $sink_x 0.45 4 4] [expr {$sink_y + 1.075}] 289.75 [expr {$sink_y + 1.365}]
via_pad 289.5 [expr {$sink_y + 1.22}] 2 3
vwire metal3 289.5 [expr {$sink_y + 1.22}] [expr {$nmirror_y - 0.5}]
vwire metal4 $riser(drive) $drive_jog [expr {$nmirror_y - 0.5}]
via_pad $riser(drive) $drive_jog 3 4
hwire metal3 $riser(drive) $riser(drive_low) $drive_jog
via_pad $riser(drive_low) $drive_jog 3 4
vwire metal4 $riser(drive_low) $line_y(drive) $drive_jog
hwire metal4 [lindex $chains(load) 0 0] $riser(drive_low) $line_y(drive)

# current: the diode column to the gates, down to its resistor
set x [column_x $mirrors_x 2 7 7]
rect metal2 [expr {$x - 0.25}] [expr {$mirrors_y - 0.75}] [expr {$x + 0.25}] [expr {$mirrors_y + 1.365}]
rect metal2 [expr {$x - 0.6}] [expr {$mirrors_y + 1.075}] $x [expr {$mirrors_y + 1.365}] ;# onto the last gate's pad
via_pad $x [expr {$mirrors_y - 0.5}] 2 4
vwire metal4 $x $line_y(current) [expr {$mirrors_y - 0.5}]
hwire metal4 [lindex $chains(current) 0 0] $x $line_y(current)

# vss: mirror and sink sources up to the top sheet
via_pad [column_x $nmirror_x 0.45 2 1] [expr {$nmirror_y + 0.5}] 2 3
hwire metal3 [column_x $nmirror_x 0.45 2 1] $riser(vss) [expr {$nmirror_y + 0.5}]
via_pad $riser(vss) [expr {$nmirror_y + 0.5}] 3 4
foreach index {0 2 4} {
    via_pad [column_x $sink_x 0.45 4 $index] [expr {$sink_y + 0.4}] 2 3
}
hwire metal3 [column_x $sink_x 0.45 4 0] $riser(vss) [expr {$sink_y + 0.4}]
via_pad $riser(vss) [expr {$sink_y + 0.4}] 3 4
vwire metal4 $riser(vss) [expr {$sink_y + 0.4}] [expr {$sheet_bottom + 1.0}]
stack [expr {$riser(vss) - 0.5}] [expr {$sheet_bottom + 0.5}] [expr {$riser(vss) + 0.5}] [expr {$sheet_bottom + 1.5}] 4 5

# mid: the pair's right gate by its bottom pad, the cap, the resistors' tap
set cap_y 10.0
capacitor mid_cap $mid_cap $riser(mid) $cap_y
set cap_edge [expr {$mid_cap / 2.0 + 0.6}]
rect metal5 [expr {$riser(mid) - 8.0}] [expr {$cap_y + $cap_edge - 1.0}] [expr {$riser(mid) + 8.0}] [expr {$sheet_bottom + 1.0}]
stack [expr {$riser(mid) - 1.0}] [expr {$cap_y - $cap_edge - 4.0}] [expr {$riser(mid) + 1.0}] [expr {$cap_y - $cap_edge - 2.0}] 4 6
rect metal6 [expr {$riser(mid) - 1.0}] [expr {$cap_y - $cap_edge - 3.0}] [expr {$riser(mid) + 1.0}] $cap_y
set gate_x [expr {$pair_x + 0.69}] ;# right gate, bottom pad
via_pad $gate_x [expr {$pair_y - 5.22}] 2 3
vwire metal3 $gate_x [expr {$pair_y - 5.22}] -3.0
hwire metal3 $gate_x $riser(mid) -3.0
via_pad $riser(mid) -3.0 3 4
vwire metal4 $riser(mid) $line_y(mid) -3.0
hwire metal4 [lindex $chains(mid_upper) 1 0] $riser(mid) $line_y(mid)

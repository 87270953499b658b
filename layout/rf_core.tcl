# The RF core: five switch devices, each in its own isolated p-well with its
# body drive beside it, the gate resistors, chokes and return capacitors of
# switch_core, the body tap, the loopback path and the mid-rail bias. One cell,
# drawn with the kit's generators; layout/rf_core_gds.py adds the resistor
# layers that Magic's GDS lacks.

# SIZES FROM THE SCHEMATIC
set finger_w 4.0 ;# switch_core M1 to M5, w: the finger width of the finger-form search
set switch_l 0.45
set series_fingers 50 ;# switch_core M1 M2, m: 200 um
set shunt_fingers 47 ;# switch_core M3 M4, m: 188 um
set ant_shunt_fingers 38 ;# switch_core M5, m: 152 um
set gate_w 1.0 ;# switch_core R1 to R5, rppd, each a meander of three pieces beside its device
set gate_series_l 21.35 ;# R1 R2: 5.56 kohm
set gate_shunt_l 22.88 ;# R3 R4: 5.95 kohm
set gate_ant_shunt_l 22.88 ;# R5: 5.95 kohm
set choke_w 0.5 ;# switch_core R6 to R11, rhigh from bias to each RF node and return
set node_choke_l 2.3 ;# R6 R7 R8, to tx_node, ant_node and rx_node: 7.8 kohm
set return_choke_l 1.11 ;# R9 R10 R11, to the three returns: 3.9 kohm
set return_caps 3 ;# switch_core C1 to C9, cap_cmim on each shunt return
set cap_side 70.0 ;# every large cap_cmim is one 70 um square

set pass_w 4.0 ;# body_drive M1
set pull_w 1.0 ;# body_drive M2
set drive_l 0.45
set feed_w 1.0 ;# body_drive R1 R2, rhigh
set feed_l 2.2 ;# 3.4 kohm

set tap_w 0.5 ;# body_tap R1 R2, rhigh
set tap_upper_l 72.67 ;# R1, vdd to level: 235 kohm
set tap_lower_l 41.67 ;# R2, level to vss: 135 kohm
set tap_caps 5 ;# body_tap C1 to C5

set loop_finger_w 4.0 ;# loopback M1 M2, on the substrate: 48 um in 4 um fingers
set loop_fingers 12
set gate_loop_l 85.65 ;# loopback R1 R2, rppd, w = gate_w
set attenuator_w 2.0 ;# loopback R3 to R5, rppd pi
set through_l 3.0 ;# R3: 420 ohm
set arm_l 119.92
set inner_choke_l 6.66 ;# loopback R6 R7, rhigh, w = choke_w

set divider_w 0.5 ;# bias_divider R1 R2, rhigh, each half of the divider
set divider_l 37.10
set bias_caps 7 ;# bias_divider C1 to C7
set reference_w 0.5 ;# R3 R4, rhigh, vdd to reference to vss
set reference_upper_l 196.0
set reference_lower_l 175.0
set follower_gate_l 1150.0 ;# R5, rhigh, vdd to the follower gate
set diode_w 1.0 ;# M1, sg13_hv_nmos from the follower gate to reference
set diode_l 1.0
set follower_w 10.0 ;# M2, sg13_hv_nmos from vdd to bias
set follower_l 1.0
set mid_l 300.0 ;# R6 R7, rhigh, each half of the regulator's mid-rail reference
set current_l 360.0 ;# R8, rhigh under the current reference diode
set load_l 1200.0 ;# R9, rhigh between the regulator's drive and mirror nodes
set mid_cap 30.0 ;# C8, cap_cmim on the mid-rail reference

# DRAWING CHOICES
set rf_bus 1.0 ;# Metal2 buses of tx_node, ant_node and rx_node: the probe's least, 0.6 to 1 um
set port_w 1.0 ;# Metal2 from each RF node up to the cell's top edge
set return_bus 1.6 ;# Metal2 buses of the shunt returns
set gap_below 0.3 ;# from a device's diffusion to its bus on the far side of the poly bar
set gap_above 0.8 ;# from a device's diffusion to its bus over the poly bar
set tap_margin 1.2 ;# from the buses and gate trunk to the p-well tap ring
set well_margin 2.0 ;# from the p-well tap ring's centre line to the deep n-well's edge
set guard_margin 2.6 ;# from the deep n-well's edge to the substrate ring's centre line
set top_margin 1.5 ;# from the highest ring to the cell's top edge
set ring_gap 1.0 ;# between substrate rings that would meet in a tee, whose contacts clash (Cnt.b)
set choke_gap 6.0 ;# between the loop switch's ring and the shunt's, where the node's choke hangs
set below 2.0 ;# from a ring down to what hangs under it
set feed_pitch 3.0 ;# the body drive's devices to each feed resistor
set drive_margin 2.0 ;# the body drive's parts to its substrate ring
set drive_reach 1.5 ;# its Metal2 ends beyond the ring
set riser_pitch 0.8 ;# between the Metal3 risers of one drive
set gate_clear 2.52 ;# from a gate resistor's centre to the drive's outermost riser: 1.52 um of rppd and guard
set track 1.2 ;# pitch of the Metal4 lines of the channel under the drives
set return_strap 6.0 ;# TopMetal1 from each shunt return down to its capacitors
set cap_pitch 74.0
set bias_shift $cap_pitch ;# the bias cell right of the return row's centre, its regulator beside the row
set piece_length 30.0 ;# longest piece of a resistor drawn as a meander
set gate_piece 8.0 ;# longest gate resistor piece of a switch device
set arm_piece 40.0
set output [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]

# SHARED PROCEDURES
set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

# The settings of one switch device for iso_device.
proc switch_settings {fingers upper lower exit {w ""} {isolated 1}} {
    global finger_w switch_l gap_above gap_below tap_margin well_margin guard_margin
    return [dict create fingers $fingers finger_w [expr {$w eq "" ? $finger_w : $w}] l $switch_l \
        upper_bus $upper lower_bus $lower gap_above $gap_above gap_below $gap_below bus_reach 0.3 gate_gap 1.0 \
        exit $exit tap_margin $tap_margin well_margin $well_margin guard_margin $guard_margin isolated $isolated]
}

# From a Metal2 end at x y1 on Metal3 to y2, where it lands on Metal4.
proc riser {x y1 y2} {
    rect metal2 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y1 - 0.1}] [expr {$x + 0.1}] [expr {$y1 + 0.1}]
    vwire metal3 $x $y1 $y2 0.4
    rect via3 [expr {$x - 0.1}] [expr {$y2 - 0.1}] [expr {$x + 0.1}] [expr {$y2 + 0.1}]
    rect metal4 [expr {$x - 0.3}] [expr {$y2 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
}

# A Metal2 line from x y up or down to a ring's line at ring_y, joined to the
# ring's Metal1 there.
proc to_ring {x y ring_y} {
    vwire metal2 $x $y $ring_y 0.4
    rect metal1 [expr {$x - 0.2}] [expr {$ring_y - 0.25}] [expr {$x + 0.2}] [expr {$ring_y + 0.25}]
    via1 $x $ring_y
}

# START FROM NOTHING
file mkdir $output
cd $output
file delete {*}[glob -nocomplain *.mag]

# MID-RAIL BIAS AND BODY TAP
# A cell of its own (layout/bias_cell.tcl), placed under the return caps.
source [file join $here bias_cell.tcl]

select top cell
set bias_box [box values]
writeall force bias

# SWITCH DEVICES
# The series devices of the two halves meet at x = 0, where ant_node leaves
# up; the ANT shunt hangs under that meeting, its ant_node bus on top, and each
# half's shunt sits outside its series device with the half's node bus on top
# of both, the loop switch beyond it. Every RF node's bus is on the side of
# its device away from the poly bar, and the gate trunks are on the outer
# sides, so ant_node meets no gate. Neighbouring substrate rings share a line.
# Frame flips (fx fy): the frames' upper bus is over the poly bar.
load rf_core -quiet
set spec(tx_series) [switch_settings $series_fingers $rf_bus $rf_bus low] ;# upper tx, lower ant
set spec(tx_shunt) [switch_settings $shunt_fingers $return_bus $rf_bus high] ;# upper return, lower tx
set spec(ant_shunt) [switch_settings $ant_shunt_fingers $return_bus $rf_bus high] ;# upper return, lower ant
set spec(loop_tx) [switch_settings $loop_fingers $rf_bus $rf_bus high $loop_finger_w 0] ;# upper inner, lower tx
foreach kind {series shunt} {
    set spec(rx_$kind) $spec(tx_$kind)
}
set spec(loop_rx) $spec(loop_tx)
foreach name [array names spec] {
    set frame($name) [iso_frame $spec($name)]
}
proc frame_edge {name key index} {
    global frame
    return [lindex [dict get $frame($name) $key] $index]
}

set tx_top [frame_edge tx_series upper 3] ;# top of the tx bus
set place(tx_series) [list [frame_edge tx_series guard 0] 0.0 -1 1]
set series_left [expr {[frame_edge tx_series guard 0] - [frame_edge tx_series guard 2]}]
set place(tx_shunt) [list [expr {$series_left + [frame_edge tx_shunt guard 0]}] \
    [expr {$tx_top + [frame_edge tx_shunt lower 1]}] -1 -1]
set shunt_left [expr {[lindex $place(tx_shunt) 0] - [frame_edge tx_shunt guard 2]}]
set place(loop_tx) [list [expr {$shunt_left - $choke_gap + [frame_edge loop_tx guard 0]}] \
    [expr {$tx_top + [frame_edge loop_tx lower 1]}] -1 -1]
set place(ant_shunt) [list 0.0 [expr {[frame_edge tx_series guard 1] - $ring_gap + [frame_edge ant_shunt guard 1]}] 1 -1]
foreach name {tx_series tx_shunt loop_tx} {
    lassign $place($name) x y fx fy
    set place([string map {tx rx} $name]) [list [expr {-$x}] $y [expr {-$fx}] $fy]
}
foreach name {tx_shunt tx_series ant_shunt rx_series rx_shunt loop_tx loop_rx} {
    set dev($name) [iso_device $name $spec($name) {*}$place($name)]
}
proc bus {name key} {
    global dev
    return [dict get $dev($name) $key]
}
set y_top [expr {[lindex [bus tx_series guard] 3] + $top_margin}]

# RF NODES
# tx_node: the loop switch's, the shunt's and the series device's buses in one
# Metal2 line, up to the top edge where the two rings meet.
foreach half {tx rx} side {-1 1} {
    lassign [bus ${half}_series upper] - y1 - y2
    set ends [list [lindex [bus loop_$half lower] [expr {$side < 0 ? 2 : 0}]] \
        [lindex [bus ${half}_series upper] [expr {$side < 0 ? 0 : 2}]]]
    rect metal2 [lindex $ends 0] $y1 [lindex $ends 1] $y2
    set node_x($half) [expr {-$side * $series_left}]
    rect metal2 [expr {$node_x($half) - $port_w / 2.0}] $y1 [expr {$node_x($half) + $port_w / 2.0}] $y_top
    label_on ${half}_node metal2 $node_x($half) [expr {$y_top - 0.5}]
}
# ant_node: the series devices' buses joined across their rings, up to the
# top edge at x = 0 and down to the ANT shunt's bus.
lassign [bus tx_series lower] - ant_y1 ant_x1 ant_y2
rect metal2 $ant_x1 $ant_y1 [lindex [bus rx_series lower] 0] $ant_y2
rect metal2 [expr {-$port_w / 2.0}] $ant_y1 [expr {$port_w / 2.0}] $y_top
rect metal2 [expr {-$rf_bus / 2.0}] [lindex [bus ant_shunt lower] 1] [expr {$rf_bus / 2.0}] $ant_y2
label_on ant_node metal2 0 [expr {$y_top - 0.5}]


# UNDER THE DEVICES
# Each device's gate resistor hangs from its gate below its rings, its body
# drive beside it on the inner side, their feeds up into the device's rings.
# Each shunt's return leaves down on TopMetal1 to its caps, with its choke
# beside it; the ant_node choke hangs from the series device's ant_node bus,
# the tx_node one between the shunt and the loop switch. Every pin, rail and
# bias end goes down on Metal3 (riser) to its Metal4 line in the channel
# below; the TX half's pins leave left, the others right.
proc ring_bottom {name} {
    return [lindex [bus $name guard] 1]
}
# Things that reach their line in the channel: name, x, y of their Metal2 end.
set ends [list]
proc down {net x y} {
    global ends
    lappend ends [list $net $x $y]
}
set gate_side [dict create tx_shunt -1 tx_series -1 loop_tx -1 ant_shunt 1 rx_shunt 1 rx_series 1 loop_rx 1]

# gate resistors, their pin end at the bottom, then 1.5 um lower; a meander
# steps out from its gate, and a series device's reaches under its shunt's
# ring, which is deeper, so it hangs from the lower of the two rings
set reach_under [dict create tx_series tx_shunt rx_series rx_shunt]
foreach name [dict keys $gate_side] {
    set side [dict get $gate_side $name]
    set l [dict get [dict create tx_series $gate_series_l rx_series $gate_series_l tx_shunt $gate_shunt_l \
        rx_shunt $gate_shunt_l ant_shunt $gate_ant_shunt_l loop_tx $gate_loop_l loop_rx $gate_loop_l] $name]
    set longest [expr {[string match loop_* $name] ? $piece_length : $gate_piece}]
    lassign [bus $name gate] x y
    set top [expr {[ring_bottom $name] - $below}]
    if {[dict exists $reach_under $name]} {
        set top [expr {min($top, [ring_bottom [dict get $reach_under $name]] - $below)}]
    }
    vwire metal2 $x $y $top 0.6
    lassign [chain rppd gate_$name $gate_w $l [pieces $l $longest odd] $x [expr {3.0 * $side}] $top] - far
    lassign $far x y
    set gate_end($name) [list $x [expr {$y - 1.5}]]
    vwire metal2 $x $y [expr {$y - 1.5}] 0.4
}
foreach half {tx rx} {
    down gate_loop_$half {*}$gate_end(loop_$half)
}

# body drives
set drive_settings [dict create pass_w $pass_w pull_w $pull_w l $drive_l feed_w $feed_w feed_l $feed_l \
    feed_pitch $feed_pitch margin $drive_margin reach $drive_reach]
set extent [body_drive_extent $drive_settings]
set drive_in [dict get $extent in] ;# centre to the input ends
set drive_out [dict get $extent out] ;# centre to the output ends
set drive_top [dict get $extent top] ;# centre to the top of its ring
foreach name {tx_shunt tx_series ant_shunt rx_series rx_shunt} {
    set side [dict get $gate_side $name]
    set fx [expr {-$side}] ;# inputs towards the gate resistor
    lassign [bus $name gate] gate_x
    set x0 [expr {$gate_x - $side * ($gate_clear + $drive_in + 3 * $riser_pitch)}]
    set y0 [expr {[ring_bottom $name] - $below - $drive_top}]
    set drive [body_drive [dict merge $drive_settings [dict create prefix ${name}_]] $x0 $y0 $fx]
    set drive_box($name) [dict get $drive ring]
    # vss: the drive's ring up to the device's substrate ring in metal, as a
    # source fed only through the substrate counts as open
    vwire metal1 $x0 [lindex $drive_box($name) 3] [ring_bottom $name] 0.4
    # inputs: each Metal2 end further out, the gate resistor's far end to on
    foreach port {off vdd level on} step {0 1 2 3} {
        lassign [dict get $drive $port] x y
        set to [expr {$x - $fx * $step * $riser_pitch}]
        hwire metal2 $x $to $y 0.4
        set net [dict get [dict create off gate_${name}_b vdd vdd level level on gate_$name] $port]
        down $net $to $y
    }
    lassign $gate_end($name) x y
    hwire metal2 $x $to $y 0.4
    down gate_$name $to $y
    # outputs: body up to the p-well tap ring, deep n-well to the n-well ring
    lassign [dict get $drive body] x body_y
    lassign [dict get $drive deep_nwell] - well_y
    set well_x [expr {$x + $fx * $riser_pitch}]
    hwire metal2 $x $well_x $well_y 0.4
    lassign [dict get $dev($name) tap] - tap_y
    lassign [dict get $dev($name) well] - well_edge
    to_ring $x $body_y $tap_y
    to_ring $well_x $well_y [expr {$well_edge - 0.03}]
    set body_name [string map {tx_ body_tx_ rx_ body_rx_ ant_ body_ant_} $name]
    down $body_name $x $body_y
    down [string map {body_ dnw_} $body_name] $well_x $well_y
    set drive_inner($name) [expr {$x0 + $fx * ($drive_out + $riser_pitch)}]
}

# vss: the ANT shunt's substrate ring to the series devices' across their gap,
# and each loop switch's ring to its shunt's
lassign [bus ant_shunt guard] x1 - x2 y
foreach x [list [expr {$x1 + 4.0}] [expr {$x2 - 4.0}]] {
    vwire metal1 $x $y [expr {$y + $ring_gap}] 0.4
}
foreach half {tx rx} side {-1 1} {
    set loop_ring [bus loop_$half guard]
    set y [lindex $loop_ring 3]
    hwire metal1 [lindex $loop_ring [expr {$side < 0 ? 2 : 0}]] [expr {-$side * $shunt_left}] $y 0.4
}

# chokes: from bias (the bottom pad) to each RF node and return
proc choke {name x y l} {
    global choke_w
    set pads [hang rhigh choke_$name $choke_w $l $x $y]
    down bias {*}[lindex $pads 1]
    return $pads
}
lassign [bus tx_series lower] - ant_y1
set x [expr {[lindex [bus ant_shunt guard] 0] - 2.5}]
set top [expr {[ring_bottom tx_series] - $below}]
vwire metal2 $x $ant_y1 $top 0.6
choke ant_node $x $top $node_choke_l
foreach half {tx rx} side {-1 1} {
    set x [expr {$side * ($shunt_left - $choke_gap / 2.0)}]
    lassign [bus ${half}_series upper] - y
    set top [expr {$y - 1.5}]
    vwire metal2 $x $y $top 0.6
    choke ${half}_node $x $top $node_choke_l
}

# returns: Metal2 down across the rings, TopMetal1 below them, the choke beside
foreach name {tx_shunt ant_shunt rx_shunt} {
    set side [dict get $gate_side $name]
    set x [expr {$drive_inner($name) - $side * (3.0 + $return_strap / 2.0)}]
    lassign [bus $name upper] - - - y
    set top [expr {[ring_bottom $name] - $below}]
    rect metal2 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$top - 2.0}]
    stack [expr {$x - $return_strap / 2.0}] [expr {$top - 2.0}] [expr {$x + $return_strap / 2.0}] [expr {$top - 4.0}] 2 6
    set strap($name) [list $x [expr {$top - 3.0}]]
    set choke_x [expr {$x - $side * ($return_strap / 2.0 + 2.0)}]
    hwire metal2 $x $choke_x $top 0.6
    choke [string map {_shunt ""} $name]_return $choke_x $top $return_choke_l
}

# loop switches: the pi's arm to its cap hangs from the inner bus and steps in
# towards the shunt, the inner node's riser down its first piece and the
# inner choke beside it on the outer side, clear of the gate resistor, which
# steps out; the arm's far end leaves on TopMetal1 to its cap at the corner
foreach half {tx rx} side {-1 1} {
    lassign [bus loop_$half upper] x1 y x2
    set arm_x [expr {($x1 + $x2) / 2.0}]
    set top [expr {[ring_bottom loop_$half] - $below}]
    vwire metal2 $arm_x $y $top 0.6
    down inner_$half $arm_x $top
    set choke_x [expr {$arm_x + $side * 3.4}] ;# its guard 0.67 um from the arm's, 0.8 um from the gate resistor's
    hwire metal2 $arm_x $choke_x $top 0.6
    choke inner_$half $choke_x $top $inner_choke_l
    set pads [chain rppd arm_$half $attenuator_w $arm_l [pieces $arm_l $arm_piece odd] $arm_x [expr {-4.0 * $side}] $top]
    set arm_end($half) [lindex $pads 1]
}

# CHANNEL
# Metal4 lines under everything above: bias, level, vdd and the loopback's
# inner nodes along the core, each pin from its riser out to its edge.
lassign $bias_box bias_x1 bias_y1 bias_x2 bias_y2
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set plate [expr {$cap_side / 2.0 - 0.2}]
set sheet_right [expr {(3 * $return_caps - 1) / 2.0 * $cap_pitch + $cap_half + 4.0}] ;# of the return row
if {$bias_shift + $regulator_left < $sheet_right + 2.0} {
    error "the bias cell's regulator would stand under the return row"
}
set x_left [expr {min(-$sheet_right, $bias_x1 + $bias_shift) - 6.0}] ;# room for the vss line down the left edge
set x_right [expr {$bias_x2 + $bias_shift}]
set lows [lmap item $ends {lindex $item 2}]
foreach name [array names drive_box] {
    lappend lows [lindex $drive_box($name) 1]
}
foreach half {tx rx} {
    lappend lows [lindex $arm_end($half) 1]
}
set channel_top [expr {[tcl::mathfunc::min {*}$lows] - 3.0}]
set left_pins [list gate_loop_tx]
set right_pins [list gate_loop_rx]
foreach name {tx_shunt tx_series} {
    foreach pin {gate_@ gate_@_b body_@ dnw_@} {
        lappend left_pins [string map [list @ $name] $pin]
        lappend right_pins [string map [list @ [string map {tx_ rx_} $name]] $pin]
    }
}
foreach pin {gate_@ gate_@_b body_@ dnw_@} {
    lappend right_pins [string map {@ ant_shunt} $pin]
}
set rails {bias level vdd inner}
proc track_y {index} {
    global channel_top track
    return [expr {$channel_top - $index * $track}]
}
proc track_of {net} {
    global rails left_pins right_pins
    foreach list [list $rails $left_pins $right_pins] offset [list 0 [llength $rails] [llength $rails]] {
        set index [lsearch -exact $list [string map {inner_tx inner inner_rx inner} $net]]
        if {$index >= 0} {
            return [expr {$index + $offset}]
        }
    }
    error "no channel line for $net"
}
set channel_bottom [expr {[track_y [expr {[llength $rails] + max([llength $left_pins], [llength $right_pins]) - 1}]] - 1.0}]

# the rails' extents include their links down to the bias cell and the pin
set link_x [dict create bias [expr {-0.5 * $cap_pitch}] vdd [expr {0.5 * $cap_pitch}] level [expr {$level_x + $bias_shift}]]
set span [dict create bias {} level {} vdd [list $x_left] inner_tx [list -5.0] inner_rx [list 5.0]]
foreach net {bias level vdd} {
    dict lappend span $net [dict get $link_x $net]
}
foreach item $ends {
    lassign $item net x y
    set y2 [track_y [track_of $net]]
    riser $x $y $y2
    if {[dict exists $span $net]} {
        dict lappend span $net $x
    } elseif {[lsearch -exact $left_pins $net] >= 0} {
        hwire metal4 $x_left $x $y2
        label_on $net metal4 [expr {$x_left + 0.5}] $y2
    } else {
        hwire metal4 $x $x_right $y2
        label_on $net metal4 [expr {$x_right - 0.5}] $y2
    }
}
dict for {net xs} $span {
    hwire metal4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [track_y [track_of $net]]
}
label_on vdd metal4 [expr {$x_left + 0.5}] [track_y [track_of vdd]]

# through arm of the pi between the inner nodes, under the channel
set through_y [expr {$channel_bottom - 4.0}]
set pads [resistor rppd through $attenuator_w $through_l 0 $through_y]
foreach pad $pads x {-5.0 5.0} {
    lassign $pad px py
    set y1 [track_y [track_of inner]]
    vwire metal3 $x $y1 $py 0.4
    rect via3 [expr {$x - 0.1}] [expr {$y1 - 0.1}] [expr {$x + 0.1}] [expr {$y1 + 0.1}]
    hwire metal3 $x $px $py 0.4
    rect via2 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
    rect metal2 [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
}

# RETURN CAPACITORS
# One row under the channel: the TX, ANT and RX groups, the ANT group under
# the ANT shunt, every bottom plate in one Metal5 sheet (vss_rf), which a
# strip takes to the right edge.
set row_top [expr {$through_y - 6.0}]
set row [expr {$row_top - $cap_half}]
set columns [expr {3 * $return_caps}]
set first_column [expr {-($columns - 1) / 2.0}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {($first_column + $column) * $cap_pitch}]
    set group [lindex {return_tx return_ant return_rx} [expr {$column / $return_caps}]]
    capacitor ${group}_cap$column $cap_side $x $row
    if {$column % $return_caps} {
        rect metal6 [expr {$x - $cap_pitch + $plate}] [expr {$row - $plate}] [expr {$x - $plate}] [expr {$row + $plate}]
    }
    set group_x($group) $x
}
rect metal5 [expr {-$sheet_right}] [expr {$row - $cap_half}] $sheet_right $row_top
rect metal5 $sheet_right [expr {$row_top - 4.0}] $x_right $row_top ;# narrow, as a wide plate needs slots (Slt.c.M5)
label_on vss_rf metal5 [expr {$x_right - 1.0}] [expr {$row_top - 2.0}]

# returns down to their groups: the ANT one straight, the others to the
# group's inner cap
foreach name {tx_shunt ant_shunt rx_shunt} group {return_tx return_ant return_rx} side {-1 0 1} {
    lassign $strap($name) x y
    set land [expr {$row + $plate - 2.0}]
    if {$side == 0} {
        vwire metal6 $x $y $land $return_strap
    } else {
        set inner_cap [expr {$side * (($columns - 1) / 2.0 - $return_caps + 1) * $cap_pitch}]
        set land_x [expr {$inner_cap - $side * ($plate - $return_strap)}]
        set jog [expr {$row_top + 2.0 + $return_strap / 2.0}]
        vwire metal6 $x $y $jog $return_strap
        hwire metal6 $x $land_x $jog $return_strap
        vwire metal6 $land_x $jog $land $return_strap
    }
}

# ARM CAPACITORS
# At the top corners beyond the loop switches, their bottom plates (vss) on
# the loop switch's ring, the TX one also on the vss line down the left edge.
foreach half {tx rx} side {-1 1} {
    set ring [bus loop_$half guard]
    set ring_x [lindex $ring [expr {$side < 0 ? 0 : 2}]]
    set outer [expr {$side < 0 ? min($ring_x, [lindex $gate_end(loop_$half) 0] - 1.6) : \
        max($ring_x, [lindex $gate_end(loop_$half) 0] + 1.6)}]
    set cap_x [expr {$outer + $side * (3.0 + $cap_half)}]
    set cap_y [expr {$y_top - 0.5 - $cap_half}]
    capacitor arm_${half}_cap $cap_side $cap_x $cap_y
    set arm_cap_x($half) $cap_x
    lassign $arm_end($half) x y
    stack [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}] 2 6
    hwire metal6 $x [expr {$cap_x - $side * ($plate - 1.0)}] $y 2.0
    set tie_y [expr {([lindex $ring 1] + [lindex $ring 3]) / 2.0}]
    stack [expr {$ring_x - 0.5}] [expr {$tie_y - 0.5}] [expr {$ring_x + 0.5}] [expr {$tie_y + 0.5}] 1 5
    hwire metal5 $ring_x [expr {$cap_x - $side * $cap_half}] $tie_y 1.0
}
set cap_y [expr {$y_top - 0.5 - $cap_half}]

# MID-RAIL BIAS AND BODY TAP CELL
# Under the return row, its regulator beside the row's right end, its bias,
# vdd and level joined to their lines above through the gaps of the row.
set by [expr {$row - $cap_half - 3.0 - ($rail_y + 1.0)}]
set bias_x [expr {$bias_x1 + $bias_shift}]
box [at $bias_x] [at [expr {$by + $bias_y1}]] [at $bias_x] [at [expr {$by + $bias_y1}]]
getcell bias
select clear
riser [dict get $link_x bias] [expr {$by + $rail_y}] [track_y [track_of bias]]
foreach net {vdd level} target [list [expr {$by + $vdd_rail}] [expr {$by + $level_y}]] {
    set x [dict get $link_x $net]
    set y1 [track_y [track_of $net]]
    vwire metal3 $x $y1 $target 0.4
    rect via3 [expr {$x - 0.1}] [expr {$y1 - 0.1}] [expr {$x + 0.1}] [expr {$y1 + 0.1}]
}

# VSS
# A Metal5 line down the left edge from the TX arm cap to the bias cell's sheet.
set sheet_bottom [expr {$by + $bias_y1}]
rect metal5 $x_left $sheet_bottom [expr {$x_left + 4.0}] $cap_y
rect metal5 $x_left $sheet_bottom $bias_x [expr {$sheet_bottom + 4.0}]
hwire metal5 $x_left [expr {$arm_cap_x(tx) - $cap_half}] $cap_y 2.0
label_on vss metal5 [expr {$x_left + 2.0}] [expr {($sheet_bottom + $cap_y) / 2.0}]

# WRITE
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "rf_core: %.1f x %.1f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
writeall force
gds write rf_core_magic.gds
quit -noprompt

# SIZES FROM THE SCHEMATIC
set series_w 577.0 ;# switch_core M1 M2
set series_ng 577
set shunt_w 535.0 ;# switch_core M3 M4
set shunt_ng 535
set ant_shunt_w 304.0 ;# switch_core M5
set ant_shunt_ng 304
set loop_w 72.0 ;# loopback M1 M2
set loop_ng 72
set switch_l 0.45

set gate_series_l 5.23 ;# rppd, w = 1
set gate_shunt_l 5.655
set gate_ant_shunt_l 21.73
set gate_loop_l 85.65
set gate_w 1.0

set choke_w 0.5 ;# rhigh from bias to each RF node and return
set choke_l 1.11
set inner_choke_l 6.66 ;# rhigh from bias to each inner node of the loopback path
set divider_w 0.5 ;# rhigh, each half of the divider
set divider_l 37.10
set reference_w 0.5 ;# rhigh, vdd to reference to vss
set reference_upper_l 196.0
set reference_lower_l 175.0
set follower_gate_l 1150.0 ;# rhigh, vdd to the follower gate
set diode_w 1.0 ;# sg13_hv_nmos from the follower gate to reference
set diode_l 1.0
set follower_w 10.0 ;# sg13_hv_nmos from vdd to bias
set follower_l 1.0
set mid_l 300.0 ;# rhigh, each half of the regulator's mid-rail reference
set current_l 360.0 ;# rhigh under the current reference diode
set load_l 1200.0 ;# rhigh between the regulator's drive and mirror nodes
set mid_cap 30.0 ;# cap_cmim on the mid-rail reference

set attenuator_w 2.0 ;# rppd pi
set through_l 1.92
set arm_l 119.92

set cap_side 70.0 ;# every cap_cmim is one 70 um square
set return_caps 3 ;# each shunt return
set bias_caps 7
set arm_caps 1

# DRAWING CHOICES
set series_rows 6 ;# the rows of a device are parallel devices of the same finger width
set shunt_rows 5
set ant_shunt_rows 2 ;# in each mirrored half
set loop_rows 1
set finger_pitch [expr {$switch_l + 0.38}] ;# the generator's finger pitch
set bus_height 2.6 ;# Metal2 alone, as wide as the old Metal3 and Metal4 pair in conductance
set bus_metal 2 ;# buses on Metal2 alone; a Metal3 strap over them adds a sixth to the drain-source capacitance
set gap_below 0.3 ;# from a row's diffusion down to its lower bus
set gap_above 0.8 ;# from a row's diffusion up to its upper bus, over the poly bar
set trunk_width 4.0 ;# TopMetal1 carries the current, a narrow trunk has less edge over the substrate
set cap_pitch 74.0
set piece_length 30.0 ;# longest piece of a resistor drawn as a meander
set gate_piece 15.0 ;# longest gate resistor piece under the devices
set arm_piece 45.0
set output [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
set band_top -8.0 ;# top pads of the resistors under the devices
set rail_y -27.0 ;# bias rail on Metal2
set loop_top -30.5

# HELPERS
proc at {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

# Metals 1 to 6 (6 is TopMetal1) over one rectangle, and the cuts between them inside it.
proc stack {x1 y1 x2 y2 low high} {
    set cuts {via1 via2 via3 via4 via5}
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 5 ? 0.4 : 0.1}]
        rect [lindex $cuts [expr {$level - 1}]] [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

proc place {device name parameters x y} {
    box [at $x] [at $y] [at $x] [at $y]
    magic::gencell sg13g2::$device $name {*}$parameters
    select clear
}

# Moves an instance so that its abutment box is centred on x y.
proc centre {name x y} {
    lassign [instance list abutment $name] x1 y1 x2 y2
    select cell $name
    move [at [expr {$x - ($x1 + $x2) / 2.0}]] [at [expr {$y - ($y1 + $y2) / 2.0}]]
    select clear
}

proc device_width {ng rows} {
    global finger_pitch trunk_width
    return [expr {2 * $trunk_width + 6.4 + (($ng + $rows - 1) / $rows) * $finger_pitch}]
}

proc device_height {w ng rows} {
    global bus_height gap_below gap_above
    return [expr {$rows * (round($w / $ng * 100.0) / 100.0 + $gap_below + $gap_above + $bus_height) + $bus_height}]
}

# A Metal3 path from a trunk down to a Metal2 pad, with the via at the pad. The
# pad grows to the minimum Metal2 area.
proc link {trunk_x trunk_y pad_x pad_y} {
    rect metal2 [expr {$pad_x - 0.18}] [expr {$pad_y - 0.3}] [expr {$pad_x + 0.18}] [expr {$pad_y + 0.3}]
    rect metal3 [expr {$trunk_x - 0.4}] $trunk_y [expr {$trunk_x + 0.4}] [expr {$pad_y - 0.4}]
    rect metal3 [expr {min($trunk_x, $pad_x) - 0.4}] [expr {$pad_y - 0.4}] [expr {max($trunk_x, $pad_x) + 0.4}] [expr {$pad_y + 0.4}]
    rect via2 [expr {$pad_x - 0.1}] [expr {$pad_y - 0.1}] [expr {$pad_x + 0.1}] [expr {$pad_y + 0.1}]
}

# A resistor hung from its top pad at x y.
proc hang {device name w l x y} {
    return [resistor $device $name $w $l $x [expr {$y - $l / 2.0 - 0.24}]]
}

# A meander of equal pieces hung from y, the first at x and each next one a
# step further, joined alternately at the bottom and the top. Returns the pads
# of its two ends.
proc chain {device name w l pieces x step y} {
    set length [expr {round($l / $pieces * 200.0) / 200.0}]
    for {set n 0} {$n < $pieces} {incr n} {
        set pads [hang $device ${name}_$n $w $length [expr {$x + $n * $step}] $y]
        if {$n == 0} {
            set first [lindex $pads 0]
        } else {
            set end [expr {$n % 2 ? 1 : 0}]
            lassign [lindex $previous $end] x1 y1
            lassign [lindex $pads $end] x2 y2
            rect metal2 $x1 [expr {$y1 - 0.185}] $x2 [expr {$y1 + 0.185}]
        }
        set previous $pads
    }
    return [list $first [lindex $previous [expr {$pieces % 2 ? 1 : 0}]]]
}

# Pieces no longer than longest; an odd count ends at the bottom, an even one at the top.
proc pieces {l longest {parity any}} {
    set count [expr {int(ceil($l / $longest - 1e-9))}]
    if {($parity eq "odd" && $count % 2 == 0) || ($parity eq "even" && $count % 2)} {
        incr count
    }
    return $count
}

# The label sits on a piece of its metal in this cell, since a pad that belongs
# to a generated device does not count as drawn in the top cell.
proc label_on {text layer x y} {
    if {$layer ne "metal6"} {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    box [at $x] [at $y] [at $x] [at $y]
    label $text c $layer
    port make
}

# RESISTOR
# Vertical, centred on x y, with 'bar 0' (CntB.h1). Returns the centres of its top and bottom Metal2 pads.
proc resistor {device name w l x y} {
    set parameters [sg13g2::${device}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters bar 0
    place $device $name $parameters $x $y
    centre $name $x $y
    set end [expr {$l / 2.0 + 0.24}]
    return [list [list $x [expr {$y + $end}]] [list $x [expr {$y - $end}]]]
}

# MIM CAPACITOR
# Top plate on TopMetal1, bottom plate on Metal5.
proc capacitor {name side x y} {
    set parameters [sg13g2::cap_cmim_defaults]
    foreach key {w l wmax lmax} {
        dict set parameters $key $side
    }
    place cap_cmim $name $parameters $x $y
    centre $name $x $y
}

# SWITCH DEVICE
# Rows of fingers between horizontal buses on Metal2 (bus_metal), which meet
# vertical trunks (Metal2 to TopMetal1) at the left (even columns) and right
# (odd columns). Each finger's contact strip stays on Metal1 and runs straight
# to its own bus, up or down, so drain and source strips face each other only
# across the channel. The gates join in a poly bar above each row, under the
# strips that run up, and the bars meet a Metal1 gate trunk right of the rows.
# A substrate tap runs beside the left trunk. mirror = -1 draws the block
# flipped left to right about x.
proc switch_device {name w ng rows x y mirror} {
    global switch_l finger_pitch bus_height bus_metal trunk_width gap_below gap_above
    set finger [expr {round($w / $ng * 100.0) / 100.0}]
    set widest [expr {($ng + $rows - 1) / $rows}]
    set pitch [expr {$bus_height + $gap_below + $finger + $gap_above}]

    set tap_left [expr {$trunk_width + 1.0}]
    set diffusion_left [expr {$tap_left + 2.0}]
    set centre [expr {$diffusion_left + 0.15 + $widest * $finger_pitch / 2.0}]
    set diffusion_right [expr {2 * $centre - $diffusion_left}]
    set gate_left [expr {$diffusion_right + 1.0}]
    set gate_right [expr {$gate_left + 0.6}]
    set right_trunk [expr {$gate_right + 1.5}]
    set width [expr {$right_trunk + $trunk_width}]
    set top [expr {$rows * $pitch + $bus_height}]

    # x_of maps an x across the block to the core, flipped where mirror is -1.
    proc ::x_of {local} "return \[expr {$x + $mirror * (\$local - $width / 2.0)}\]"

    # rows
    set left_over $ng
    for {set row 0} {$row < $rows} {incr row} {
        set fingers [expr {$left_over / ($rows - $row)}]
        set left_over [expr {$left_over - $fingers}]
        set row_y [expr {$y + $row * $pitch + $bus_height + $gap_below + $finger / 2.0}]
        set parameters [sg13g2::sg13_hv_nmos_defaults]
        dict set parameters w $finger
        dict set parameters l $switch_l
        dict set parameters nf $fingers
        dict set parameters viagate 0
        dict set parameters viasrc 0 ;# no Metal2 over the fingers
        dict set parameters viadrn 0
        dict set parameters topc 0 ;# gates joined by the poly bar below
        dict set parameters botc 0
        set instance ${name}_$row
        place sg13_hv_nmos $instance $parameters [x_of $centre] $row_y
        centre $instance [x_of $centre] $row_y

        # strips to the buses, even columns up on even rows
        set upper_bus [expr {$y + ($row + 1) * $pitch}]
        set lower_bus [expr {$y + $row * $pitch + $bus_height}]
        for {set column 0} {$column <= $fingers} {incr column} {
            set column_x [x_of [expr {$centre + ($column - $fingers / 2.0) * $finger_pitch}]]
            if {($column + $row) % 2 == 0} {
                set via_y [expr {$upper_bus + 0.3}]
                rect metal1 [expr {$column_x - 0.13}] $row_y [expr {$column_x + 0.13}] [expr {$via_y + 0.2}]
            } else {
                set via_y [expr {$lower_bus - 0.3}]
                rect metal1 [expr {$column_x - 0.13}] [expr {$via_y - 0.2}] [expr {$column_x + 0.13}] $row_y
            }
            rect via1 [expr {$column_x - 0.1}] [expr {$via_y - 0.1}] [expr {$column_x + 0.1}] [expr {$via_y + 0.1}]
        }

        # poly bar over the gate ends, contacted on the gate trunk
        set first_gate [expr {$centre - ($fingers / 2.0 - 0.5) * $finger_pitch - $switch_l / 2.0}]
        set bar_y [expr {$row_y + $finger / 2.0 + 0.27}]
        rect poly [x_of $first_gate] [expr {$bar_y - 0.15}] [x_of [expr {$gate_right - 0.1}]] [expr {$bar_y + 0.15}]
        set gate_x [x_of [expr {($gate_left + $gate_right) / 2.0}]]
        rect polycont [expr {$gate_x - 0.08}] [expr {$bar_y - 0.08}] [expr {$gate_x + 0.08}] [expr {$bar_y + 0.08}]
    }

    # buses: odd numbered ones carry the even columns to the left trunk
    for {set bus 0} {$bus <= $rows} {incr bus} {
        set bottom [expr {$y + $bus * $pitch}]
        set bus_top [expr {$bottom + $bus_height}]
        if {$bus % 2} {
            set from 0
            set to [expr {$diffusion_right + 0.3}]
        } else {
            set from [expr {$diffusion_left - 0.3}]
            set to $width
        }
        rect metal2 [x_of $from] $bottom [x_of $to] $bus_top
        # The cuts stop short of the trunks, whose own cuts lie on another grid.
        set from [expr {max($from, $trunk_width + 0.5)}]
        set to [expr {min($to, $right_trunk - 0.5)}]
        stack [x_of $from] [expr {$bottom + 0.6}] [x_of $to] [expr {$bus_top - 0.6}] 2 $bus_metal
    }

    # trunks
    foreach {from to} [list 0 $trunk_width $right_trunk $width] {
        stack [x_of $from] $y [x_of $to] [expr {$y + $top}] 2 6
    }

    # gate trunk and substrate tap
    set last_bar [expr {$y + ($rows - 1) * $pitch + $bus_height + $gap_below + $finger + 0.62}]
    rect metal1 [x_of $gate_left] [expr {$y - 5.5}] [x_of $gate_right] $last_bar
    set gate_x [x_of [expr {($gate_left + $gate_right) / 2.0}]]
    stack [expr {$gate_x - 0.5}] [expr {$y - 5.5}] [expr {$gate_x + 0.5}] [expr {$y - 4.5}] 1 2
    rect hvpsd [x_of $tap_left] [expr {$y + 0.5}] [x_of [expr {$tap_left + 0.5}]] [expr {$y + $top - 0.5}]
    rect hvpsc [x_of [expr {$tap_left + 0.1}]] [expr {$y + 0.6}] [x_of [expr {$tap_left + 0.4}]] [expr {$y + $top - 0.6}]
    rect metal1 [x_of [expr {$tap_left + 0.05}]] [expr {$y + 0.55}] [x_of [expr {$tap_left + 0.45}]] [expr {$y + $top + 4.0}]

    return [dict create \
        left [list [x_of 0] [x_of $trunk_width]] \
        right [list [x_of $right_trunk] [x_of $width]] \
        gate $gate_x \
        tap [list [x_of [expr {$tap_left + 0.05}]] [x_of [expr {$tap_left + 0.45}]]] \
        bottom $y top [expr {$y + $top}] width $width]
}

# START FROM NOTHING
file mkdir $output
cd $output
file delete {*}[glob -nocomplain *.mag]
load rf_core -quiet

# SWITCH DEVICES
# TX half, ANT shunt in two halves about x = 0, RX half mirrored. Neighbours
# share the trunk of their common node.
set ant_width [device_width [expr {$ant_shunt_ng / 2}] $ant_shunt_rows]
set series_width [device_width $series_ng $series_rows]
set shunt_width [device_width $shunt_ng $shunt_rows]
set ant_edge [expr {$trunk_width / 2.0 - $ant_width}] ;# left edge of the left ANT half
set series_edge [expr {$ant_edge + $trunk_width - $series_width}]
set shunt_edge [expr {$series_edge + $trunk_width - $shunt_width}]

foreach side {1 -1} half {tx rx} {
    set blocks(${half}_shunt) [switch_device ${half}_shunt $shunt_w $shunt_ng $shunt_rows \
        [expr {$side * ($shunt_edge + $shunt_width / 2.0)}] 0 $side]
    set blocks(${half}_series) [switch_device ${half}_series $series_w $series_ng $series_rows \
        [expr {$side * ($series_edge + $series_width / 2.0)}] 0 $side]
    set blocks(ant_shunt_$half) [switch_device ant_shunt_$half [expr {$ant_shunt_w / 2.0}] [expr {$ant_shunt_ng / 2}] \
        $ant_shunt_rows [expr {$side * ($ant_edge + $ant_width / 2.0)}] 0 $side]
}
set device_top [dict get $blocks(tx_series) top]

# trunk centres by node
proc middle {block key} {
    global blocks
    return [expr {[tcl::mathop::+ {*}[dict get $blocks($block) $key]] / 2.0}]
}
set node(return_tx) [middle tx_shunt left]
set node(tx_node) [middle tx_shunt right]
set node(ant_node) [middle tx_series right]
set node(return_ant) [middle ant_shunt_tx right]
set node(rx_node) [middle rx_shunt right]
set node(return_rx) [middle rx_shunt left]

# The two ANT node trunks meet under the ANT shunt, clear of its return trunk.
foreach block {tx_series rx_series} {
    set x [middle $block right]
    rect metal6 [expr {$x - $trunk_width / 2.0}] -6.0 [expr {$x + $trunk_width / 2.0}] 1.0
}
rect metal6 [middle tx_series right] -6.0 [middle rx_series right] -3.0

# RETURN CAPACITORS
# One row above the devices: TX, ANT and RX groups, each centred over its shunt
# return, with every bottom plate in one Metal5 sheet (vss).
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set top_row [expr {$device_top + 10.0 + $cap_half}]
set columns [expr {3 * $return_caps}]
set first_column [expr {-($columns - 1) / 2.0}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {($first_column + $column) * $cap_pitch}]
    set group [lindex {return_tx return_ant return_rx} [expr {$column / $return_caps}]]
    capacitor ${group}_cap$column $cap_side $x $top_row
    set plate [expr {$cap_side / 2.0 - 0.2}]
    if {$column % $return_caps} {
        rect metal6 [expr {$x - $cap_pitch + $plate}] [expr {$top_row - $plate}] [expr {$x - $plate}] [expr {$top_row + $plate}]
    }
}
set core_left [expr {$first_column * $cap_pitch - $cap_half - 4.0}]
set core_right [expr {-$core_left}]
set sheet_bottom [expr {$device_top + 2.0}]
rect metal5 $core_left $sheet_bottom $core_right [expr {$top_row + $cap_half}]

# returns up to their caps
foreach group {return_tx return_ant return_rx} block {tx_shunt ant_shunt_tx rx_shunt} {
    set x $node($group)
    set bottom [expr {[dict get $blocks($block) top] - 1.0}]
    rect metal6 [expr {$x - $trunk_width / 2.0}] $bottom [expr {$x + $trunk_width / 2.0}] $top_row
}

# substrate taps to the sheet
foreach block [array names blocks] {
    set x [tcl::mathop::+ {*}[dict get $blocks($block) tap]]
    set x [expr {$x / 2.0}]
    set top [dict get $blocks($block) top]
    rect metal1 [expr {$x - 0.2}] $top [expr {$x + 0.2}] [expr {$sheet_bottom + 1.5}]
    stack [expr {$x - 0.8}] [expr {$sheet_bottom}] [expr {$x + 0.8}] [expr {$sheet_bottom + 1.6}] 1 5
}

# GATE RESISTORS
# Each hangs under its gate trunk; its far pad is the gate port. The two ANT
# shunt halves share one resistor through a Metal2 bridge.
foreach half {tx rx} side {1 -1} {
    foreach {kind length} [list series $gate_series_l shunt $gate_shunt_l] {
        set x [dict get $blocks(${half}_$kind) gate]
        rect metal2 [expr {$x - 0.2}] -5.0 [expr {$x + 0.2}] $band_top
        set pads [chain rppd gate_${half}_$kind $gate_w $length [pieces $length $gate_piece] $x [expr {-3.0 * $side}] $band_top]
        label_on gate_${half}_$kind metal2 {*}[lindex $pads 1]
    }
}
set x_tx [dict get $blocks(ant_shunt_tx) gate]
set x_rx [dict get $blocks(ant_shunt_rx) gate]
rect metal2 [expr {$x_tx - 0.5}] -5.5 [expr {$x_rx + 0.5}] -4.5
rect metal2 [expr {$x_tx - 0.2}] -5.0 [expr {$x_tx + 0.2}] $band_top
set pads [chain rppd gate_ant_shunt $gate_w $gate_ant_shunt_l [pieces $gate_ant_shunt_l $gate_piece] $x_tx -3.0 $band_top]
label_on gate_ant_shunt metal2 {*}[lindex $pads 1]

# CHOKES
# Beside each node's trunk, from the trunk's foot to the bias rail.
set rail_left [expr {min(-3.5 * $cap_pitch, $node(return_tx)) - 2.0}]
rect metal2 $rail_left [expr {$rail_y - 0.5}] [expr {-$rail_left}] [expr {$rail_y + 0.5}]
foreach name {return_tx tx_node ant_node return_ant rx_node return_rx} offset {0 3 3 0 -3 0} {
    set trunk $node($name)
    set x [expr {$trunk + $offset}]
    set pads [hang rhigh choke_$name $choke_w $choke_l $x $band_top]
    link $trunk 0.5 {*}[lindex $pads 0]
    rect metal2 [expr {$x - 0.18}] [lindex $pads 1 1] [expr {$x + 0.18}] $rail_y
}

# LOOPBACK PATH
# Each loop switch hangs under its node's trunk with its inner node towards the
# middle, where the through arm of the pi sits. The shunt arms drop to their
# caps in the bottom row.
set loop_width [device_width $loop_ng $loop_rows]
set loop_height [device_height $loop_w $loop_ng $loop_rows]
set loop_bottom [expr {$loop_top - $loop_height}]
set through_top [expr {$rail_y - 6.0}]
foreach side {1 -1} half {tx rx} {
    set trunk $node(${half}_node)
    set blocks(loop_$half) [switch_device loop_$half $loop_w $loop_ng $loop_rows \
        [expr {$trunk - $side * $trunk_width / 2.0 + $side * $loop_width / 2.0}] $loop_bottom $side]
    set block $blocks(loop_$half)
    set inner [middle loop_$half right]
    rect metal6 [expr {$trunk - $trunk_width / 2.0}] [expr {$loop_top - 1.0}] [expr {$trunk + $trunk_width / 2.0}] 1.0

    set x [dict get $block gate]
    rect metal2 [expr {$x - 0.2}] [expr {$loop_bottom - 5.0}] [expr {$x + 0.2}] [expr {$loop_bottom - 8.0}]
    set pieces [pieces $gate_loop_l $piece_length]
    set pads [chain rppd gate_loop_$half $gate_w $gate_loop_l $pieces $x [expr {-3.0 * $side}] [expr {$loop_bottom - 8.0}]]
    label_on gate_loop_$half metal2 {*}[lindex $pads 1]
    set loop_gate_end($half) [expr {$x - 3.0 * $side * $pieces}]

    set x [expr {$inner + $side * 6.0}]
    set pads [hang rhigh choke_inner_$half $choke_w $inner_choke_l $x [expr {$rail_y - 1.5}]]
    rect metal2 [expr {$x - 0.18}] [lindex $pads 0 1] [expr {$x + 0.18}] $rail_y
    link $inner [lindex $pads 1 1] {*}[lindex $pads 1]

    set x [expr {$inner + $side * 11.0}]
    set pads [chain rppd arm_$half $attenuator_w $arm_l [pieces $arm_l $arm_piece odd] $x [expr {4.0 * $side}] [expr {$rail_y - 4.0}]]
    link $inner [lindex $pads 0 1] {*}[lindex $pads 0]
    lassign [lindex $pads 1] x y
    rect metal2 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$y - 3.0}]
    stack [expr {$x - 1.0}] [expr {$y - 5.0}] [expr {$x + 1.0}] [expr {$y - 3.0}] 2 6
    set arm($half) [list $x [expr {$y - 5.0}]]
    set inner_x($half) $inner
}
set pads [hang rppd through $attenuator_w $through_l 0 $through_top]
link $inner_x(tx) [lindex $pads 0 1] {*}[lindex $pads 0]
link $inner_x(rx) [lindex $pads 1 1] {*}[lindex $pads 1]

# MID-RAIL BIAS
# The divider halves in two series pieces each, interleaved (upper, lower,
# upper, lower) about x = 0. The long reference and follower-gate resistors are
# meanders of equal pieces, the follower gate one beyond the TX loop switch, the
# follower and its diode at the right.
set divider_top [expr {$through_top - 11.0}]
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
    [expr {$loop_gate_end(tx) - 2.0}] -2.6 $divider_top]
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
label_on vdd metal3 [expr {$follower_x - 1.0}] $vdd_rail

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

# BIAS AND BOTTOM CAPACITORS
# The arm caps sit under their loop switches, the bias caps fill the row.
if {$bias_caps + 2 * $arm_caps != $columns || $arm_caps != 1} {
    error "the bottom row holds one arm cap each side and [expr {$columns - 2}] bias caps"
}
set bottom_row [expr {$divider_top - $piece_length - 12.0 - $cap_half}]
set nets [list]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {($first_column + $column) * $cap_pitch}]
    set net [expr {abs($first_column + $column) == 2 ? ($x < 0 ? "arm_tx" : "arm_rx") : "bias"}]
    capacitor ${net}_cap$column $cap_side $x $bottom_row
    if {$column && [lindex $nets end] eq $net} {
        rect metal6 [expr {$x - $cap_pitch + $plate}] [expr {$bottom_row - $plate}] [expr {$x - $plate}] [expr {$bottom_row + $plate}]
    }
    lappend nets $net
}
set row_top [expr {$bottom_row + $cap_half}]
rect metal5 $core_left [expr {$bottom_row - $cap_half}] $core_right [expr {$row_top + 4.0}]

# arms down to their caps
foreach half {tx rx} side {-1 1} {
    lassign $arm($half) x y
    set cap_x [expr {$side * 2 * $cap_pitch}]
    set turn [expr {$row_top + 6.0}]
    rect metal6 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$turn - 1.0}]
    rect metal6 [expr {min($x, $cap_x) - 1.0}] [expr {$turn - 1.0}] [expr {max($x, $cap_x) + 1.0}] [expr {$turn + 1.0}]
    rect metal6 [expr {$cap_x - 1.0}] [expr {$turn + 1.0}] [expr {$cap_x + 1.0}] [expr {$bottom_row}]
}

# bias from the rail to the divider and the caps
foreach x [list [expr {-3.5 * $cap_pitch}] 0 [expr {3.5 * $cap_pitch}]] {
    stack [expr {$x - 1.5}] [expr {$rail_y - 1.0}] [expr {$x + 1.5}] [expr {$rail_y + 1.0}] 2 6
    rect metal6 [expr {$x - 1.0}] $rail_y [expr {$x + 1.0}] $bottom_row
}
stack -1.5 [expr {$divider_top - 1.5}] 1.5 [expr {$divider_top + 0.5}] 2 6

# divider and reference feet to the vss sheet
foreach end [list [lindex $divider(lower_2) 0] [lindex $lower_chain 1]] {
    lassign $end x y
    stack [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}] 2 5
    rect metal5 [expr {$x - 0.8}] $y [expr {$x + 0.8}] $row_top
}


# REGULATOR
# Resistors hang from the divider's height right of the RX loop switch, each
# a meander with its ends on top (and its vss foot at the bottom). Four metal4
# lines above them run to the devices, which sit right of the RX shunt above
# the bias rail, with the mid-rail cap beside them.
proc via_pad {x y low high} {
    stack [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] $low $high
}
proc line {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.3}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.3}]
}
proc column {layer x y1 y2} {
    rect $layer [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.3}]
}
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
line metal3 $follower_x $vdd_riser $vdd_rail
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
column metal3 $riser(vdd) $vdd_rail $vdd_turn
via_pad $riser(vdd) $vdd_turn 3 4
column metal4 $riser(vdd) $vdd_turn [expr {$mirrors_y + 0.3}]
foreach index {0 2 4 6} {
    via_pad [column_x $mirrors_x 2 7 $index] [expr {$mirrors_y + 0.5}] 2 3
}
line metal3 $riser(vdd) [column_x $mirrors_x 2 7 6] [expr {$mirrors_y + 0.5}]
via_pad $riser(vdd) [expr {$mirrors_y + 0.5}] 3 4
foreach {edge y} [list [expr {$mirrors_x - 8.92}] [expr {$mirrors_y - 0.6}] [expr {$pair_x - 1.97}] $pair_y] {
    rect metal1 [expr {$riser(vdd) - 0.3}] [expr {$y - 0.3}] [expr {$edge + 0.1}] [expr {$y + 0.3}]
    via_pad $riser(vdd) $y 1 4
}

# tail: mirror column 1 to the pair's common source
via_pad [column_x $mirrors_x 2 7 1] [expr {$mirrors_y - 0.5}] 2 4
column metal4 [column_x $mirrors_x 2 7 1] [expr {$mirrors_y - 0.5}] $nmirror_y
line metal4 [column_x $mirrors_x 2 7 1] $pair_x $nmirror_y
via_pad $pair_x $nmirror_y 2 4

# bias: mirror columns 3 and 5, sink drains, the pair's bias gate, the rail
rect metal2 [expr {-$rail_left - 1.0}] [expr {$rail_y - 0.5}] [expr {$riser(bias) + 0.5}] [expr {$rail_y + 0.5}]
via_pad $riser(bias) $rail_y 2 4
column metal4 $riser(bias) $rail_y [expr {$mirrors_y - 0.5}]
foreach index {3 5} {
    via_pad [column_x $mirrors_x 2 7 $index] [expr {$mirrors_y - 0.5}] 2 3
}
line metal3 [column_x $mirrors_x 2 7 3] $riser(bias) [expr {$mirrors_y - 0.5}]
via_pad $riser(bias) [expr {$mirrors_y - 0.5}] 3 4
foreach index {1 3} {
    via_pad [column_x $sink_x 0.45 4 $index] [expr {$sink_y - 0.5}] 2 3
}
line metal3 [column_x $sink_x 0.45 4 1] $riser(bias) [expr {$sink_y - 0.5}]
via_pad $riser(bias) [expr {$sink_y - 0.5}] 3 4
set gate_x [expr {$pair_x - 0.69}] ;# left gate, top pad
via_pad $gate_x [expr {$pair_y + 5.22}] 2 3
column metal3 $gate_x [expr {$pair_y + 5.22}] 18.5
line metal3 $gate_x $riser(bias) 18.5
via_pad $riser(bias) 18.5 3 4

# mirror: pair column 0, the mirror diode and its gates, the load's far end
set x [column_x $nmirror_x 0.45 2 0]
rect metal2 [expr {$x - 0.25}] [expr {$nmirror_y + 0.25}] [expr {$x + 0.25}] [expr {$nmirror_y + 1.365}]
rect metal2 $x [expr {$nmirror_y + 1.075}] [expr {$x + 0.53}] [expr {$nmirror_y + 1.365}] ;# onto the first gate's pad
via_pad $x [expr {$nmirror_y + 0.5}] 2 3
line metal3 $riser(mirror) $x [expr {$nmirror_y + 0.5}]
via_pad $riser(mirror) [expr {$nmirror_y + 0.5}] 3 4
via_pad [column_x $pair_x 1 2 0] [expr {$pair_y - 1.5}] 2 3
line metal3 [column_x $pair_x 1 2 0] $riser(mirror) [expr {$pair_y - 1.5}]
via_pad $riser(mirror) [expr {$pair_y - 1.5}] 3 4
column metal4 $riser(mirror) $line_y(mirror) [expr {$nmirror_y + 0.5}]
line metal4 [lindex $chains(load) 1 0] $riser(mirror) $line_y(mirror)

# drive: pair column 2, the mirror output, the sink gates, the load's near end
via_pad [column_x $pair_x 1 2 2] [expr {$pair_y - 3.0}] 2 3
line metal3 [column_x $pair_x 1 2 2] $riser(drive) [expr {$pair_y - 3.0}]
via_pad $riser(drive) [expr {$pair_y - 3.0}] 3 4
set x [column_x $nmirror_x 0.45 2 2]
via_pad $x [expr {$nmirror_y - 0.5}] 2 3
line metal3 $riser(drive) 289.5 [expr {$nmirror_y - 0.5}]
via_pad $riser(drive) [expr {$nmirror_y - 0.5}] 3 4
rect metal2 [column_x $sink_x 0.45 4 4] [expr {$sink_y + 1.075}] 289.75 [expr {$sink_y + 1.365}]
via_pad 289.5 [expr {$sink_y + 1.22}] 2 3
column metal3 289.5 [expr {$sink_y + 1.22}] [expr {$nmirror_y - 0.5}]
column metal4 $riser(drive) $drive_jog [expr {$nmirror_y - 0.5}]
via_pad $riser(drive) $drive_jog 3 4
line metal3 $riser(drive) $riser(drive_low) $drive_jog
via_pad $riser(drive_low) $drive_jog 3 4
column metal4 $riser(drive_low) $line_y(drive) $drive_jog
line metal4 [lindex $chains(load) 0 0] $riser(drive_low) $line_y(drive)

# current: the diode column to the gates, down to its resistor
set x [column_x $mirrors_x 2 7 7]
rect metal2 [expr {$x - 0.25}] [expr {$mirrors_y - 0.75}] [expr {$x + 0.25}] [expr {$mirrors_y + 1.365}]
rect metal2 [expr {$x - 0.6}] [expr {$mirrors_y + 1.075}] $x [expr {$mirrors_y + 1.365}] ;# onto the last gate's pad
via_pad $x [expr {$mirrors_y - 0.5}] 2 4
column metal4 $x $line_y(current) [expr {$mirrors_y - 0.5}]
line metal4 [lindex $chains(current) 0 0] $x $line_y(current)

# vss: mirror and sink sources up to the top sheet
via_pad [column_x $nmirror_x 0.45 2 1] [expr {$nmirror_y + 0.5}] 2 3
line metal3 [column_x $nmirror_x 0.45 2 1] $riser(vss) [expr {$nmirror_y + 0.5}]
via_pad $riser(vss) [expr {$nmirror_y + 0.5}] 3 4
foreach index {0 2 4} {
    via_pad [column_x $sink_x 0.45 4 $index] [expr {$sink_y + 0.4}] 2 3
}
line metal3 [column_x $sink_x 0.45 4 0] $riser(vss) [expr {$sink_y + 0.4}]
via_pad $riser(vss) [expr {$sink_y + 0.4}] 3 4
column metal4 $riser(vss) [expr {$sink_y + 0.4}] [expr {$sheet_bottom + 1.0}]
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
column metal3 $gate_x [expr {$pair_y - 5.22}] -3.0
line metal3 $gate_x $riser(mid) -3.0
via_pad $riser(mid) -3.0 3 4
column metal4 $riser(mid) $line_y(mid) -3.0
line metal4 [lindex $chains(mid_upper) 1 0] $riser(mid) $line_y(mid)

# VSS AND PORTS
# Both cap rows' Metal5 sheets join at the core's edges.
foreach x [list $core_left [expr {$core_right - 4.0}]] {
    rect metal5 $x [expr {$bottom_row - $cap_half}] [expr {$x + 4.0}] [expr {$top_row + $cap_half}]
}
label_on vss metal5 [expr {$core_left + 2.0}] 0
foreach name {tx_node ant_node rx_node} {
    label_on $name metal6 $node($name) [expr {$device_top / 2.0}]
}

# WRITE
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "rf_core: %.1f x %.1f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
writeall force
gds write rf_core_magic.gds
quit -noprompt

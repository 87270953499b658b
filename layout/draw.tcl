# Drawing procedures shared by layout/iso_switch.tcl and layout/rf_core.tcl.
# Sourced after the kit's magicrc, so the sg13g2 generators are loaded.

# GRID AND SHAPES
proc at {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc metal2_pad {x y} {
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
}

# Metals low to high (6 is TopMetal1) over one rectangle, and the cuts between them inside it.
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

# A 0.5 um square via stack centred on x y.
proc via_pad {x y low high} {
    stack [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] $low $high
}

# Wires of a given width, by their centre lines.
proc hwire {layer x1 x2 y {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc outset {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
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

# INSTANCES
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

# RINGS
# A box for the kit's ring generators, which draw on its outline.
proc ring {generator x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    sg13g2::$generator
}

# The generators' ring diffusion is 0.30 to 0.31 um wide, and Magic grows
# ThickGateOx 0.27 um around it, so a horizontal side came out 0.84 um wide
# (TGO.f). Both edges of the ring diffusion grow to 0.34 um, clear of the
# contacts in its middle, and a well around it grows with it (NW.e1, 0.62 um).
proc widen {diffusion x1 y1 x2 y2 {well ""} {enclosure 0.0}} {
    set sides [list {0.08 0.17} {-0.17 -0.08}]
    set layers [list $diffusion $diffusion]
    if {$well ne ""} {
        set reach [expr {0.17 + $enclosure}]
        lappend sides [list -$reach $reach]
        lappend layers $well
    }
    foreach side $sides layer $layers {
        lassign $side inner outer
        set grow [expr {max(abs($inner), abs($outer))}]
        rect $layer [expr {$x1 - $grow}] [expr {$y1 + $inner}] [expr {$x2 + $grow}] [expr {$y1 + $outer}]
        rect $layer [expr {$x1 - $grow}] [expr {$y2 + $inner}] [expr {$x2 + $grow}] [expr {$y2 + $outer}]
        rect $layer [expr {$x1 + $inner}] [expr {$y1 - $grow}] [expr {$x1 + $outer}] [expr {$y2 + $grow}]
        rect $layer [expr {$x2 + $inner}] [expr {$y1 - $grow}] [expr {$x2 + $outer}] [expr {$y2 + $grow}]
    }
}

# A substrate ring (vss) on the outline of box.
proc substrate_ring {box} {
    ring hvsubconn_guard_draw {*}$box
    widen hvpsd {*}$box
}

# ISOLATED SWITCH DEVICE
# One row of fingers in its own isolated p-well: odd columns to the upper bus
# over the poly bar, even ones to the lower bus, each strip on Metal1 with its
# via at the bus, so that the contacts stay full length and the strips of the
# two nodes face each other only across the channel. The poly bar joins the
# gates above the fingers and meets a Metal1 gate trunk right of them, which
# runs past the lower bus (exit low) or the upper bus (exit high) to a Metal2
# stub. Around it: the p-well tap ring (body), the deep n-well with its n-well
# ring and tap (deep n-well) and the substrate ring (vss), each outset from
# the last. With isolated 0 the device sits on the substrate inside one
# substrate ring (vss) where the p-well tap would be.
#
# Settings come in a dict: fingers, finger_w, l, upper_bus, lower_bus,
# gap_above, gap_below, bus_reach (Metal2 beyond the outer strips), gate_gap
# (fingers to the gate trunk), exit (low or high), tap_margin, well_margin,
# guard_margin, isolated. iso_frame gives the device's geometry in its own
# frame, centred on the fingers: upper and lower (bus boxes), gate (the gate
# via), gate_trunk (its x span), tap, well and guard (ring boxes; guard is tap
# when not isolated).
proc iso_frame {settings} {
    dict with settings {}
    set half_width [expr {$fingers * ($l + 0.38) / 2.0 + 0.15}]
    set half_height [expr {$finger_w / 2.0}]
    set upper_bottom [expr {$half_height + $gap_above}]
    set upper_top [expr {$upper_bottom + $upper_bus}]
    set lower_top [expr {-$half_height - $gap_below}]
    set lower_bottom [expr {$lower_top - $lower_bus}]
    set bus_left [expr {-$half_width - $bus_reach}]
    set bus_right [expr {$half_width + $bus_reach}]
    set gate_left [expr {$half_width + $gate_gap}]
    set gate_right [expr {$gate_left + 0.6}]
    if {$exit eq "low"} {
        set gate_y [expr {$lower_bottom - 0.3}]
        set low_edge [expr {$lower_bottom - 0.6}]
        set high_edge $upper_top
    } else {
        set gate_y [expr {$upper_top + 0.3}]
        set low_edge $lower_bottom
        set high_edge [expr {$upper_top + 0.6}]
    }
    set tap [list [expr {$bus_left - $tap_margin}] [expr {$low_edge - $tap_margin}] \
        [expr {$gate_right + $tap_margin}] [expr {$high_edge + $tap_margin}]]
    if {$isolated} {
        set well [outset $tap $well_margin]
        set guard [outset $well $guard_margin]
    } else {
        set well {}
        set guard $tap
    }
    return [dict create half_width $half_width half_height $half_height \
        upper [list $bus_left $upper_bottom $bus_right $upper_top] \
        lower [list $bus_left $lower_bottom $bus_right $lower_top] \
        gate [list [expr {($gate_left + $gate_right) / 2.0}] $gate_y] gate_trunk [list $gate_left $gate_right] \
        tap $tap well $well guard $guard]
}

# A box of the frame in the cell, for a device at x y flipped by fx and fy.
proc map_box {box x y fx fy} {
    lassign $box x1 y1 x2 y2
    set xs [lsort -real [list [expr {$x + $fx * $x1}] [expr {$x + $fx * $x2}]]]
    set ys [lsort -real [list [expr {$y + $fy * $y1}] [expr {$y + $fy * $y2}]]]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
}

# Draws the device at x y, its frame flipped by fx and fy (1 or -1), so that
# mirrored devices are one drawing; the generated fingers are symmetric and
# are only centred. Returns the frame's boxes and points mapped to the cell,
# and tap_line, well_line: the x of the tap and n-well rings' left lines in
# the frame, mapped, for the body and deep n-well feeds.
proc iso_device {name settings x y {fx 1} {fy 1}} {
    set frame [iso_frame $settings]
    dict with settings {}
    set pitch [expr {$l + 0.38}] ;# the generator's finger pitch
    set draw [list apply {{x0 y0 fx fy layer x1 y1 x2 y2} {
        rect $layer {*}[map_box [list $x1 $y1 $x2 $y2] $x0 $y0 $fx $fy]
    }} $x $y $fx $fy]

    set parameters [sg13g2::sg13_hv_nmos_defaults]
    dict set parameters w $finger_w
    dict set parameters l $l
    dict set parameters nf $fingers
    dict set parameters viagate 0
    dict set parameters viasrc 0 ;# no Metal2 over the fingers
    dict set parameters viadrn 0
    dict set parameters topc 0 ;# gates joined by the poly bar
    dict set parameters botc 0
    place sg13_hv_nmos $name $parameters $x $y
    centre $name $x $y

    lassign [dict get $frame upper] bus_left upper_bottom bus_right upper_top
    lassign [dict get $frame lower] - lower_bottom - lower_top
    # strips: odd columns up to the upper bus, even ones down to the lower bus
    for {set column 0} {$column <= $fingers} {incr column} {
        set strip_x [expr {($column - $fingers / 2.0) * $pitch}]
        if {$column % 2} {
            set via_y [expr {$upper_bottom + min(0.3, $upper_bus / 2.0)}]
            {*}$draw metal1 [expr {$strip_x - 0.13}] 0 [expr {$strip_x + 0.13}] [expr {$via_y + 0.2}]
        } else {
            set via_y [expr {$lower_top - min(0.3, $lower_bus / 2.0)}]
            {*}$draw metal1 [expr {$strip_x - 0.13}] [expr {$via_y - 0.2}] [expr {$strip_x + 0.13}] 0
        }
        {*}$draw via1 [expr {$strip_x - 0.1}] [expr {$via_y - 0.1}] [expr {$strip_x + 0.1}] [expr {$via_y + 0.1}]
    }

    # buses
    {*}$draw metal2 {*}[dict get $frame upper]
    {*}$draw metal2 {*}[dict get $frame lower]

    # poly bar and gate trunk
    lassign [dict get $frame gate_trunk] gate_left gate_right
    lassign [dict get $frame gate] gate_x gate_y
    set first_gate [expr {-($fingers / 2.0 - 0.5) * $pitch - $l / 2.0}]
    set bar_y [expr {$finger_w / 2.0 + 0.27}]
    {*}$draw poly $first_gate [expr {$bar_y - 0.15}] [expr {$gate_right - 0.1}] [expr {$bar_y + 0.15}]
    {*}$draw polycont [expr {$gate_x - 0.08}] [expr {$bar_y - 0.08}] [expr {$gate_x + 0.08}] [expr {$bar_y + 0.08}]
    if {$exit eq "low"} {
        {*}$draw metal1 $gate_left [expr {$gate_y - 0.3}] $gate_right [expr {$bar_y + 0.35}]
    } else {
        {*}$draw metal1 $gate_left [expr {$bar_y - 0.35}] $gate_right [expr {$gate_y + 0.3}]
    }
    {*}$draw metal2 $gate_left [expr {$gate_y - 0.3}] $gate_right [expr {$gate_y + 0.3}]
    {*}$draw via1 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.1}]

    # rings
    set cell [dict create]
    foreach key {upper lower tap well guard} {
        if {[dict get $frame $key] ne ""} {
            dict set cell $key [map_box [dict get $frame $key] $x $y $fx $fy]
        }
    }
    ring hvsubconn_guard_draw {*}[dict get $cell tap]
    widen hvpsd {*}[dict get $cell tap]
    if {$isolated} {
        ring hvdeep_nwell_draw {*}[dict get $cell well]
        widen hvnsd {*}[outset [dict get $cell well] 0.03] nwell 0.62
        substrate_ring [dict get $cell guard]
        dict set cell well_line [expr {$x + $fx * ([lindex [dict get $frame well] 0] - 0.03)}]
    }
    dict set cell gate [list [expr {$x + $fx * $gate_x}] [expr {$y + $fy * $gate_y}]]
    dict set cell gate_trunk [lsort -real [list [expr {$x + $fx * $gate_left}] [expr {$x + $fx * $gate_right}]]]
    dict set cell tap_line [expr {$x + $fx * [lindex [dict get $frame tap] 0]}]
    return $cell
}

# RESISTOR
# Vertical, centred on x y, with 'bar 0' (CntB.h1). Returns the centres of its
# top and bottom Metal2 pads.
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

# MIM CAPACITOR
# Top plate on TopMetal1, bottom plate on Metal5, centred on x y.
proc capacitor {name side x y} {
    set parameters [sg13g2::cap_cmim_defaults]
    foreach key {w l wmax lmax} {
        dict set parameters $key $side
    }
    place cap_cmim $name $parameters $x $y
    centre $name $x $y
}

# BODY DRIVE
# How far the body drive reaches from its centre: to its input and output
# Metal2 ends, and up and down to its ring, as body_drive draws it (the pass
# device 5 um above the centre, its gate contact 1.4 um beside it).
proc body_drive_extent {settings} {
    dict with settings {}
    return [dict create in [expr {2.0 * $feed_pitch + $margin + $reach}] out [expr {1.4 + $margin + $reach}] \
        top [expr {5.0 + $pass_w / 2.0 + 2.7 + $margin}] bottom [expr {5.0 + $pull_w / 2.0 + 2.5 + $margin}]]
}

# A single-finger device centred on x y, its gate contacted on a poly bar
# above it, beside the drain (right, or left with fx -1). Returns the x of its
# source and drain contact strips (left and right with fx 1) and the centre of
# its gate contact.
proc drive_device {name w l x y {fx 1}} {
    set parameters [sg13g2::sg13_hv_nmos_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf 1
    dict set parameters viagate 0
    dict set parameters viasrc 0
    dict set parameters viadrn 0
    dict set parameters topc 0
    dict set parameters botc 0
    box [at $x] [at $y] [at $x] [at $y]
    magic::gencell sg13g2::sg13_hv_nmos $name {*}$parameters
    centre $name $x $y
    set pitch [expr {$l + 0.38}]
    set bar_y [expr {$y + $w / 2.0 + 0.27}]
    set contact_x [expr {$x + $fx * 1.4}]
    rect poly [expr {$x - $fx * $l / 2.0}] [expr {$bar_y - 0.15}] [expr {$contact_x + $fx * 0.25}] [expr {$bar_y + 0.15}]
    rect polycont [expr {$contact_x - 0.08}] [expr {$bar_y - 0.08}] [expr {$contact_x + 0.08}] [expr {$bar_y + 0.08}]
    rect metal1 [expr {$contact_x - 0.25}] [expr {$bar_y - 0.25}] [expr {$contact_x + 0.25}] [expr {$bar_y + 0.25}]
    return [list [expr {$x - $fx * $pitch / 2.0}] [expr {$x + $fx * $pitch / 2.0}] [list $contact_x $bar_y]]
}

# The body drive of one isolated device, centred on x0 y0 as body_drive.sch
# draws it: the pass device (level to feed, gate on) above, the pull-down
# (feed to vss, gate off) below, their feed node a Metal1 strip down their
# inner columns, and the two feed rhigh further out (feed to body, vdd to
# deep n-well), inside a substrate ring (vss). Settings: pass_w, pull_w, l,
# feed_w, feed_l, feed_pitch, margin, reach (Metal2 beyond the ring) and
# prefix (of the instance names). Every input leaves on Metal2 to the left and
# body and deep n-well to the right, or the other way round with fx -1.
# Returns a dict of those Metal2 ends (x y) and the ring box.
proc body_drive {settings x0 y0 {fx 1}} {
    set extent [body_drive_extent $settings]
    dict with settings {}
    set to [list apply {{x0 fx dx} {expr {$x0 + $fx * $dx}}} $x0 $fx]
    set body_x [{*}$to [expr {-$feed_pitch}]]
    set well_feed_x [{*}$to [expr {-2.0 * $feed_pitch}]]
    lassign [drive_device ${prefix}pass $pass_w $l $x0 [expr {$y0 + 5.0}] $fx] feed_x level_x on_contact
    lassign [drive_device ${prefix}pull $pull_w $l $x0 [expr {$y0 - 5.0}] $fx] - vss_x off_contact
    set pass_bottom [expr {$y0 + 5.0 - $pass_w / 2.0}]
    set pass_top [expr {$y0 + 5.0 + $pass_w / 2.0}]
    set pull_bottom [expr {$y0 - 5.0 - $pull_w / 2.0}]
    set level_y [expr {$pass_top + 1.5}]
    set on_y [expr {$level_y + 1.2}]
    set off_y [expr {$pull_bottom - 2.5}]
    set ring [map_box [list [expr {-2.0 * $feed_pitch - $margin}] [expr {$off_y - $margin}] \
        [expr {$fx * ([lindex $on_contact 0] - $x0) + $margin}] [expr {$on_y + $margin}]] $x0 0 $fx 1]
    set in [{*}$to [expr {-[dict get $extent in]}]]
    set out [{*}$to [dict get $extent out]]

    # feed node
    rect metal1 [expr {$feed_x - 0.13}] [expr {$pull_bottom + 0.1}] [expr {$feed_x + 0.13}] [expr {$pass_top - 0.1}]
    lassign [resistor rhigh ${prefix}body_feed $feed_w $feed_l $body_x [expr {$y0 + 1.0}]] body_top body_bottom
    lassign $body_top x y
    via1 $feed_x $y
    metal2_pad $feed_x $y
    rect metal2 $x [expr {$y - 0.2}] $feed_x [expr {$y + 0.2}]

    # body and deep n-well out
    lassign $body_bottom x body_y
    rect metal2 $x [expr {$body_y - 0.2}] $out [expr {$body_y + 0.2}]
    lassign [resistor rhigh ${prefix}well_feed $feed_w $feed_l $well_feed_x [expr {$y0 - 2.0}]] well_top well_bottom
    lassign $well_bottom x well_y
    rect metal2 $x [expr {$well_y - 0.2}] $out [expr {$well_y + 0.2}]
    lassign $well_top x vdd_y
    rect metal2 $in [expr {$vdd_y - 0.2}] $x [expr {$vdd_y + 0.2}]

    # level, up over the pass device's gate bar
    rect metal1 [expr {$level_x - 0.13}] [expr {$pass_bottom + 0.1}] [expr {$level_x + 0.13}] [expr {$level_y + 0.2}]
    via1 $level_x $level_y
    rect metal2 $in [expr {$level_y - 0.2}] [expr {$level_x + $fx * 0.18}] [expr {$level_y + 0.2}]

    # on, from the pass gate up and in
    lassign $on_contact x y
    via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$on_y + 0.2}]
    rect metal2 $in [expr {$on_y - 0.2}] [expr {$x + $fx * 0.2}] [expr {$on_y + 0.2}]

    # off, from the pull-down gate down and in
    lassign $off_contact x y
    via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$off_y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect metal2 $in [expr {$off_y - 0.2}] [expr {$x + $fx * 0.2}] [expr {$off_y + 0.2}]

    # substrate ring, the pull-down's source down to it
    substrate_ring $ring
    rect metal1 [expr {$vss_x - 0.13}] [lindex $ring 1] [expr {$vss_x + 0.13}] [expr {$pull_bottom + $pull_w - 0.1}]

    return [dict create ring $ring \
        on [list $in $on_y] level [list $in $level_y] vdd [list $in $vdd_y] off [list $in $off_y] \
        body [list $out $body_y] deep_nwell [list $out $well_y]]
}

# SIZES FROM THE SCHEMATIC
set finger_w 4.0 ;# iso_switch M1, w: the best finger width of the finger-form search
set fingers 12 ;# iso_switch M1, m: 48 um, one block that proves the flow
set switch_l 0.45
set pass_w 4.0 ;# body_drive M1
set pull_w 1.0 ;# body_drive M2
set drive_l 0.45
set feed_w 1.0 ;# body_drive R1 R2, rhigh
set feed_l 1.5

# DRAWING CHOICES
set finger_pitch [expr {$switch_l + 0.38}] ;# the generator's finger pitch
set bus_height 2.6 ;# Metal2, as in rf_core
set gap_below 0.3 ;# from the diffusion down to the source bus
set gap_above 0.8 ;# from the diffusion up to the drain bus, over the poly bar
set tap_margin 1.2 ;# from the buses and gate trunk to the p-well tap ring
set well_margin 2.0 ;# from the p-well tap ring's centre line to the deep n-well's edge
set guard_margin 2.6 ;# from the deep n-well's edge to the substrate ring's centre line
set port_reach 1.5 ;# Metal2 ports beyond the substrate ring
set feed_pitch 3.0 ;# between the drive's devices and each feed resistor
set drive_margin 2.0 ;# from the drive's parts to its substrate ring
set output [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/iso_switch"}]

# HELPERS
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

proc outset {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

proc label_on {text layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box [at $x] [at $y] [at $x] [at $y]
    label $text c $layer
    port make
}

proc centre {name x y} {
    lassign [instance list abutment $name] x1 y1 x2 y2
    select cell $name
    move [at [expr {$x - ($x1 + $x2) / 2.0}]] [at [expr {$y - ($y1 + $y2) / 2.0}]]
    select clear
}

# A single-finger device centred on x y, its gate contacted on a poly bar
# above it, right of the drain. Returns the x of its source (left) and drain
# (right) contact strips and the centre of its gate contact.
proc drive_device {name w x y} {
    global drive_l
    set parameters [sg13g2::sg13_hv_nmos_defaults]
    dict set parameters w $w
    dict set parameters l $drive_l
    dict set parameters nf 1
    dict set parameters viagate 0
    dict set parameters viasrc 0
    dict set parameters viadrn 0
    dict set parameters topc 0
    dict set parameters botc 0
    box [at $x] [at $y] [at $x] [at $y]
    magic::gencell sg13g2::sg13_hv_nmos $name {*}$parameters
    centre $name $x $y
    set pitch [expr {$drive_l + 0.38}]
    set bar_y [expr {$y + $w / 2.0 + 0.27}]
    set contact_x [expr {$x + 1.4}]
    rect poly [expr {$x - $drive_l / 2.0}] [expr {$bar_y - 0.15}] [expr {$contact_x + 0.25}] [expr {$bar_y + 0.15}]
    rect polycont [expr {$contact_x - 0.08}] [expr {$bar_y - 0.08}] [expr {$contact_x + 0.08}] [expr {$bar_y + 0.08}]
    rect metal1 [expr {$contact_x - 0.25}] [expr {$bar_y - 0.25}] [expr {$contact_x + 0.25}] [expr {$bar_y + 0.25}]
    return [list [expr {$x - $pitch / 2.0}] [expr {$x + $pitch / 2.0}] [list $contact_x $bar_y]]
}

# A vertical rhigh centred on x y, with 'bar 0' (CntB.h1). Returns the
# centres of its top and bottom Metal2 pads.
proc resistor {name w l x y} {
    set parameters [sg13g2::rhigh_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters bar 0
    box [at $x] [at $y] [at $x] [at $y]
    magic::gencell sg13g2::rhigh $name {*}$parameters
    centre $name $x $y
    set end [expr {$l / 2.0 + 0.24}]
    return [list [list $x [expr {$y + $end}]] [list $x [expr {$y - $end}]]]
}

proc metal2_pad {x y} {
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
}

# START FROM NOTHING
file mkdir $output
cd $output
file delete {*}[glob -nocomplain *.mag]
load iso_switch -quiet

# DEVICE
# One row of fingers centred on the origin, gates joined by a poly bar above.
set parameters [sg13g2::sg13_hv_nmos_defaults]
dict set parameters w $finger_w
dict set parameters l $switch_l
dict set parameters nf $fingers
dict set parameters viagate 0
dict set parameters viasrc 0 ;# no Metal2 over the fingers
dict set parameters viadrn 0
dict set parameters topc 0 ;# gates joined by the poly bar
dict set parameters botc 0
box 0 0 0 0
magic::gencell sg13g2::sg13_hv_nmos device {*}$parameters
lassign [instance list abutment device] x1 y1 x2 y2
select cell device
move [at [expr {-($x1 + $x2) / 2.0}]] [at [expr {-($y1 + $y2) / 2.0}]]
select clear

set half_width [expr {$fingers * $finger_pitch / 2.0 + 0.15}]
set half_height [expr {$finger_w / 2.0}]
set drain_bottom [expr {$half_height + $gap_above}]
set drain_top [expr {$drain_bottom + $bus_height}]
set source_top [expr {-$half_height - $gap_below}]
set source_bottom [expr {$source_top - $bus_height}]

# strips: odd columns up to the drain bus, even ones down to the source bus
for {set column 0} {$column <= $fingers} {incr column} {
    set x [expr {($column - $fingers / 2.0) * $finger_pitch}]
    if {$column % 2} {
        set via_y [expr {$drain_bottom + 0.3}]
        rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$via_y + 0.2}]
    } else {
        set via_y [expr {$source_top - 0.3}]
        rect metal1 [expr {$x - 0.13}] [expr {$via_y - 0.2}] [expr {$x + 0.13}] 0
    }
    via1 $x $via_y
}

# buses
set bus_left [expr {-$half_width - 0.3}]
set bus_right [expr {$half_width + 0.3}]
rect metal2 $bus_left $drain_bottom $bus_right $drain_top
rect metal2 $bus_left $source_bottom $bus_right $source_top

# poly bar and gate trunk
set gate_left [expr {$half_width + 1.0}]
set gate_right [expr {$gate_left + 0.6}]
set gate_x [expr {($gate_left + $gate_right) / 2.0}]
set first_gate [expr {-($fingers / 2.0 - 0.5) * $finger_pitch - $switch_l / 2.0}]
set bar_y [expr {$half_height + 0.27}]
rect poly $first_gate [expr {$bar_y - 0.15}] [expr {$gate_right - 0.1}] [expr {$bar_y + 0.15}]
rect polycont [expr {$gate_x - 0.08}] [expr {$bar_y - 0.08}] [expr {$gate_x + 0.08}] [expr {$bar_y + 0.08}]
set gate_foot [expr {$source_bottom - 0.6}]
rect metal1 $gate_left $gate_foot $gate_right [expr {$bar_y + 0.35}]
rect metal2 $gate_left $gate_foot $gate_right [expr {$gate_foot + 0.6}]
via1 $gate_x [expr {$gate_foot + 0.3}]

# RINGS
# p-well tap (body), deep n-well with its n-well ring and tap, substrate (vss)
set tap [list [expr {$bus_left - $tap_margin}] [expr {$gate_foot - $tap_margin}] \
    [expr {$gate_right + $tap_margin}] [expr {$drain_top + $tap_margin}]]
ring hvsubconn_guard_draw {*}$tap
widen hvpsd {*}$tap

set well [outset $tap $well_margin]
ring hvdeep_nwell_draw {*}$well
widen hvnsd {*}[outset $well 0.03] nwell 0.62

set guard [outset $well $guard_margin]
ring hvsubconn_guard_draw {*}$guard
widen hvpsd {*}$guard
lassign $tap tap_left
lassign $well well_left
lassign $guard guard_left guard_bottom guard_right guard_top

# PORTS
# drain up, source down and gate right on Metal2 across the rings
set outer_top [expr {$guard_top + $port_reach}]
set outer_bottom [expr {$guard_bottom - $port_reach}]
set outer_right [expr {$guard_right + $port_reach}]
rect metal2 -1.0 $drain_top 1.0 $outer_top
rect metal2 -1.0 $source_bottom 1.0 $outer_bottom
rect metal2 $gate_left $gate_foot $outer_right [expr {$gate_foot + 0.6}]
label_on drain metal2 0 [expr {$outer_top - 0.5}]
label_on source metal2 0 [expr {$outer_bottom + 0.5}]
label_on gate metal2 [expr {$outer_right - 0.5}] [expr {$gate_foot + 0.3}]
label_on body metal1 $tap_left 0
label_on deep_nwell metal1 [expr {$well_left - 0.03}] 0
label_on vss metal1 $guard_left 0

# WRITE
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "iso_switch: %.1f x %.1f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
writeall force
gds write iso_switch_magic.gds

# BODY DRIVE
# A cell of its own beside the device: the pass device above, the pull-down
# below, their feed node a Metal1 strip down their left columns, and the two
# feed resistors further left, inside a substrate ring (vss).
load body_drive -quiet
set body_x [expr {-$feed_pitch}]
set well_feed_x [expr {-2.0 * $feed_pitch}]
lassign [drive_device pass $pass_w 0 5.0] feed_x level_x on_contact
lassign [drive_device pull $pull_w 0 -5.0] - vss_x off_contact
set pass_bottom [expr {5.0 - $pass_w / 2.0}]
set pass_top [expr {5.0 + $pass_w / 2.0}]
set pull_bottom [expr {-5.0 - $pull_w / 2.0}]
set level_y [expr {$pass_top + 1.5}]
set on_y [expr {$level_y + 1.2}]
set off_y [expr {$pull_bottom - 2.5}]
set ring [list [expr {$well_feed_x - $drive_margin}] [expr {$off_y - $drive_margin}] \
    [expr {[lindex $on_contact 0] + $drive_margin}] [expr {$on_y + $drive_margin}]]
lassign $ring ring_left ring_bottom ring_right ring_top
set left [expr {$ring_left - $port_reach}]
set right [expr {$ring_right + $port_reach}]

# feed node
rect metal1 [expr {$feed_x - 0.13}] [expr {$pull_bottom + 0.1}] [expr {$feed_x + 0.13}] [expr {$pass_top - 0.1}]
lassign [resistor body_feed $feed_w $feed_l $body_x 1.0] body_top body_bottom
lassign $body_top x y
via1 $feed_x $y
metal2_pad $feed_x $y
rect metal2 $x [expr {$y - 0.2}] $feed_x [expr {$y + 0.2}]

# body and deep n-well out to the right
lassign $body_bottom x body_y
rect metal2 $x [expr {$body_y - 0.2}] $right [expr {$body_y + 0.2}]
lassign [resistor well_feed $feed_w $feed_l $well_feed_x -2.0] well_top well_bottom
lassign $well_bottom x well_y
rect metal2 $x [expr {$well_y - 0.2}] $right [expr {$well_y + 0.2}]
lassign $well_top x vdd_y
rect metal2 $left [expr {$vdd_y - 0.2}] $x [expr {$vdd_y + 0.2}]

# level, up over the pass device's gate bar
rect metal1 [expr {$level_x - 0.13}] [expr {$pass_bottom + 0.1}] [expr {$level_x + 0.13}] [expr {$level_y + 0.2}]
via1 $level_x $level_y
rect metal2 $left [expr {$level_y - 0.2}] [expr {$level_x + 0.18}] [expr {$level_y + 0.2}]

# on, from the pass gate up and left
lassign $on_contact x y
via1 $x $y
rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$on_y + 0.2}]
rect metal2 $left [expr {$on_y - 0.2}] [expr {$x + 0.2}] [expr {$on_y + 0.2}]

# off, from the pull-down gate down and left
lassign $off_contact x y
via1 $x $y
rect metal2 [expr {$x - 0.2}] [expr {$off_y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.25}]
rect metal2 $left [expr {$off_y - 0.2}] [expr {$x + 0.2}] [expr {$off_y + 0.2}]

# substrate ring, the pull-down's source down to it
ring hvsubconn_guard_draw {*}$ring
widen hvpsd {*}$ring
rect metal1 [expr {$vss_x - 0.13}] $ring_bottom [expr {$vss_x + 0.13}] [expr {$pull_bottom + $pull_w - 0.1}]

# ports
label_on on metal2 [expr {$left + 0.5}] $on_y
label_on level metal2 [expr {$left + 0.5}] $level_y
label_on vdd metal2 [expr {$left + 0.5}] $vdd_y
label_on off metal2 [expr {$left + 0.5}] $off_y
label_on body metal2 [expr {$right - 0.5}] $body_y
label_on deep_nwell metal2 [expr {$right - 0.5}] $well_y
label_on vss metal1 $ring_left 0

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "body_drive: %.1f x %.1f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
writeall force
gds write body_drive_magic.gds
quit -noprompt

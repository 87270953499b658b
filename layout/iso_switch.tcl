# SIZES FROM THE SCHEMATIC
set finger_w 4.0 ;# iso_switch M1, w: the best finger width of the finger-form search
set fingers 12 ;# iso_switch M1, m: 48 um, one block that proves the flow
set switch_l 0.45

# DRAWING CHOICES
set finger_pitch [expr {$switch_l + 0.38}] ;# the generator's finger pitch
set bus_height 2.6 ;# Metal2, as in rf_core
set gap_below 0.3 ;# from the diffusion down to the source bus
set gap_above 0.8 ;# from the diffusion up to the drain bus, over the poly bar
set tap_margin 1.2 ;# from the buses and gate trunk to the p-well tap ring
set well_margin 2.0 ;# from the p-well tap ring's centre line to the deep n-well's edge
set guard_margin 2.6 ;# from the deep n-well's edge to the substrate ring's centre line
set port_reach 1.5 ;# Metal2 ports beyond the substrate ring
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
quit -noprompt

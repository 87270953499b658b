# SIZES FROM THE SCHEMATIC
set finger_w 4.0 ;# iso_switch M1, w: the best finger width of the finger-form search
set fingers 12 ;# iso_switch M1, m: 48 um, one block that proves the flow
set switch_l 0.45
set pass_w 4.0 ;# body_drive M1
set pull_w 1.0 ;# body_drive M2
set drive_l 0.45
set feed_w 1.0 ;# body_drive R1 R2, rhigh
set feed_l 2.2 ;# 3.4 kohm

# DRAWING CHOICES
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

# SHARED PROCEDURES
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# START FROM NOTHING
file mkdir $output
cd $output
file delete {*}[glob -nocomplain *.mag]
load iso_switch -quiet

# DEVICE
# One row of fingers centred on the origin, gates joined by a poly bar above,
# the gate trunk right of the fingers and down past the source bus.
set device [iso_device device [dict create fingers $fingers finger_w $finger_w l $switch_l \
    upper_bus $bus_height lower_bus $bus_height gap_above $gap_above gap_below $gap_below bus_reach 0.3 \
    gate_gap 1.0 exit low tap_margin $tap_margin well_margin $well_margin guard_margin $guard_margin isolated 1] 0 0]
lassign [dict get $device upper] - - - drain_top
lassign [dict get $device lower] - source_bottom
lassign [dict get $device gate] gate_x gate_y
lassign [dict get $device gate_trunk] gate_left gate_right
set tap_left [dict get $device tap_line]
set well_left [dict get $device well_line]
lassign [dict get $device guard] guard_left guard_bottom guard_right guard_top

# PORTS
# drain up, source down and gate right on Metal2 across the rings
set outer_top [expr {$guard_top + $port_reach}]
set outer_bottom [expr {$guard_bottom - $port_reach}]
set outer_right [expr {$guard_right + $port_reach}]
rect metal2 -1.0 $drain_top 1.0 $outer_top
rect metal2 -1.0 $source_bottom 1.0 $outer_bottom
rect metal2 $gate_left [expr {$gate_y - 0.3}] $outer_right [expr {$gate_y + 0.3}]
label_on drain metal2 0 [expr {$outer_top - 0.5}]
label_on source metal2 0 [expr {$outer_bottom + 0.5}]
label_on gate metal2 [expr {$outer_right - 0.5}] $gate_y
label_on body metal1 $tap_left 0
label_on deep_nwell metal1 $well_left 0
label_on vss metal1 $guard_left 0

# WRITE
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "iso_switch: %.1f x %.1f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
writeall force
gds write iso_switch_magic.gds

# BODY DRIVE
# A cell of its own beside the device, drawn by the shared procedure.
load body_drive -quiet
set drive [body_drive [dict create pass_w $pass_w pull_w $pull_w l $drive_l feed_w $feed_w feed_l $feed_l \
    feed_pitch $feed_pitch margin $drive_margin reach $port_reach prefix ""] 0 0]
foreach port {on level vdd off} {
    lassign [dict get $drive $port] x y
    label_on $port metal2 [expr {$x + 0.5}] $y
}
foreach port {body deep_nwell} {
    lassign [dict get $drive $port] x y
    label_on $port metal2 [expr {$x - 0.5}] $y
}
label_on vss metal1 [lindex [dict get $drive ring] 0] 0

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "body_drive: %.1f x %.1f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
writeall force
gds write body_drive_magic.gds
quit -noprompt

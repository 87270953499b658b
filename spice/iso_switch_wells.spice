.subckt iso_switch_wells drain gate source body deep_nwell vss

* DRAWN DEVICE
xdevice drain gate source body deep_nwell vss iso_switch

* WELL JUNCTIONS
* Magic extracts no isolbox, so the well's two junctions stand here with the
* drawn areas, which layout/well_areas.py compares with the GDS. The n-well
* ring is 1.58 um wide, not the 1.05 um of the model's inner area, so the
* isolated p-well's area and perimeter are given as drawn.
* footprint 20.2 x 18.94 um, p-well 17.04 x 15.78 um
xwell body deep_nwell vss isolbox w=20.2u l=18.94u aw=268.89p pw=65.64u

.ends iso_switch_wells

.subckt iso_switch_driven drain gate source on off level vdd vss

* DRAWN DEVICE WITH ITS WELLS
xdevice drain gate source body deep_nwell vss iso_switch_wells

* DRAWN BODY DRIVE
* on and off are the level shifter's out and out_b, level the body tap.
xdrive on off level body deep_nwell vdd vss body_drive

.ends iso_switch_driven

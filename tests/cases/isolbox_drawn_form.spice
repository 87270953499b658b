.subckt wells body deep_nwell vss
* continuation and overrides, as spice/iso_switch_wells.spice writes them
xwell body deep_nwell vss isolbox
+ w=10u l=10u aw=62.6p pw=31.6u
.ends wells

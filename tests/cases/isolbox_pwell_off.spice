.subckt wells body deep_nwell vss
xwell body deep_nwell vss isolbox w=10u l=10u aw=61.5p
.ends wells

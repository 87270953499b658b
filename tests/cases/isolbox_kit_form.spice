.subckt wells body deep_nwell vss
xwell body deep_nwell vss isolbox l=10u w=10u
.ends wells

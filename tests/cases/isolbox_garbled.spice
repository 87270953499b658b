.subckt wells body deep_nwell vss
xwell body deep_nwell vss isolbox l=ten w=10u
.ends wells

.subckt wells body deep_nwell body_wide deep_nwell_wide vss
xwell body deep_nwell vss isolbox l=10u w=10u
xwell_wide body_wide deep_nwell_wide vss isolbox l=14u w=14u
.ends wells

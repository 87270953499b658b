* A tap at 0.4 of vdd: 3 squares above level in two legs, 2 below.
.subckt body_drive on off level body deep_nwell vdd vss
XR9 feed body vss rhigh w=1e-6 l=100e-6 m=1 b=0
.ends
.subckt body_tap vdd level vss
XR1 vdd mid vss rhigh w=1u l=1u m=1 b=0
XR2 mid level vss rhigh w=1u l=2u m=1 b=0
XR3 level vss vss rhigh w=1u l=4u m=2 b=0
.ends

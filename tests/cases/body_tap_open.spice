* A tap with no leg to vss.
.subckt body_tap vdd level vss
XR1 vdd level vss rhigh w=0.5e-6 l=171.5e-6 m=1 b=0
XC1 level vss cap_cmim w=70e-6 l=70e-6 m=1
.ends

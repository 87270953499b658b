* The body tap as xschem writes it: two equal rhigh legs and the bypass.
.subckt body_tap vdd level vss
*.PININFO vdd:B level:B vss:B
XR1 vdd level vss rhigh w=0.5e-6 l=171.5e-6 m=1 b=0
XR2 level vss vss rhigh w=0.5e-6 l=171.5e-6 m=1 b=0
XC1 level vss cap_cmim w=70e-6 l=70e-6 m=1
.ends

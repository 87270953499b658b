* A tap whose legs are of two resistor models.
.subckt body_tap vdd level vss
XR1 vdd level vss rhigh w=0.5e-6 l=171.5e-6 m=1 b=0
XR2 level vss vss rppd w=0.5e-6 l=171.5e-6 m=1 b=0
.ends

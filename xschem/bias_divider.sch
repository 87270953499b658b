v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=bias}
C {iopin.sym} 0 -220 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rhigh.sym} 200 -150 0 0 {name=R1
w=0.5e-6
l=37.10e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 -120 0 0 {name=l2 lab=bias}
T {110 kohm: 15 uA at typical} 220 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 50 0 0 {name=R2
w=0.5e-6
l=37.10e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 20 0 0 {name=l3 lab=bias}
C {lab_pin.sym} 200 80 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=C1
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=l5 lab=bias}
C {lab_pin.sym} 400 -120 0 0 {name=l6 lab=vss}
T {7 x 7.4 pF bypass} 420 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 -150 0 0 {name=C2
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 550 -180 0 0 {name=l7 lab=bias}
C {lab_pin.sym} 550 -120 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -150 0 0 {name=C3
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l9 lab=bias}
C {lab_pin.sym} 700 -120 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 850 -150 0 0 {name=C4
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 850 -180 0 0 {name=l11 lab=bias}
C {lab_pin.sym} 850 -120 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -150 0 0 {name=C5
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 -180 0 0 {name=l13 lab=bias}
C {lab_pin.sym} 1000 -120 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1150 -150 0 0 {name=C6
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1150 -180 0 0 {name=l15 lab=bias}
C {lab_pin.sym} 1150 -120 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -150 0 0 {name=C7
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 -180 0 0 {name=l17 lab=bias}
C {lab_pin.sym} 1300 -120 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rhigh.sym} 200 300 0 0 {name=R3
w=0.5e-6
l=196e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 200 330 0 0 {name=l20 lab=reference}
T {580 kohm: reference 50 mV under mid-rail with R4, 3 uA} 220 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 500 0 0 {name=R4
w=0.5e-6
l=175e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 470 0 0 {name=l21 lab=reference}
C {lab_pin.sym} 200 530 0 0 {name=l22 lab=vss}
T {520 kohm} 220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 550 300 0 0 {name=R5
w=0.5e-6
l=1150e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 550 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 550 330 0 0 {name=l24 lab=follower_gate}
T {3.4 Mohm: 0.2 uA through the replica} 570 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 500 0 0 {name=M1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 470 0 0 {name=l25 lab=follower_gate}
C {lab_pin.sym} 530 500 0 0 {name=l26 lab=follower_gate}
C {lab_pin.sym} 570 530 0 0 {name=l27 lab=reference}
C {lab_pin.sym} 570 500 0 0 {name=l28 lab=vss}
T {replica diode: follower gate one Vgs over reference} 610 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=M2
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 470 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l30 lab=follower_gate}
C {lab_pin.sym} 920 530 0 0 {name=l31 lab=bias}
C {lab_pin.sym} 920 500 0 0 {name=l32 lab=vss}
T {10 x replica: charges bias at power-up, nearly off once it settles} 960 490 0 0 0.2 0.2 {}
T {The divider alone charged bias and its 145 pF of loads with a 19 us time constant at slow_cold. The follower brings bias within 50 mV of mid-rail in a few us.} 200 620 0 0 0.2 0.2 {}

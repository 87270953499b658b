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
T {REGULATOR: holds bias at mid-rail against the switching charge, sinking as well as sourcing} 200 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 800 0 0 {name=R6
w=0.5e-6
l=300e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 770 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 200 830 0 0 {name=l34 lab=mid}
T {1.0 Mohm: mid-rail reference, 1.7 uA with R7} 220 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 1000 0 0 {name=R7
w=0.5e-6
l=300e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 970 0 0 {name=l35 lab=mid}
C {lab_pin.sym} 200 1030 0 0 {name=l36 lab=vss}
T {1.0 Mohm} 220 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 800 0 0 {name=C8
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 550 770 0 0 {name=l37 lab=mid}
C {lab_pin.sym} 550 830 0 0 {name=l38 lab=vss}
T {1.4 pF: holds mid against the pair's gate coupling} 570 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 1000 0 0 {name=M3
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 970 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 570 1030 0 0 {name=l40 lab=current}
C {lab_pin.sym} 530 1000 0 0 {name=l41 lab=current}
C {lab_pin.sym} 570 1000 0 0 {name=l42 lab=vdd}
T {current reference diode} 610 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 1000 0 0 {name=R8
w=0.5e-6
l=360e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 970 0 0 {name=l43 lab=current}
C {lab_pin.sym} 900 1030 0 0 {name=l44 lab=vss}
T {1.2 Mohm: 2 uA at typical} 920 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 1200 0 0 {name=M4
l=2u
w=2u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 1170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 570 1230 0 0 {name=l46 lab=tail}
C {lab_pin.sym} 530 1200 0 0 {name=l47 lab=current}
C {lab_pin.sym} 570 1200 0 0 {name=l48 lab=vdd}
T {2 x reference: 4 uA tail} 610 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1200 0 0 {name=M5
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 1170 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 920 1230 0 0 {name=l50 lab=mirror}
C {lab_pin.sym} 880 1200 0 0 {name=l51 lab=bias}
C {lab_pin.sym} 920 1200 0 0 {name=l52 lab=vdd}
T {pair, bias side: gain of bias over mid} 960 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1200 0 0 {name=M6
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1170 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 1320 1230 0 0 {name=l54 lab=drive}
C {lab_pin.sym} 1280 1200 0 0 {name=l55 lab=mid}
C {lab_pin.sym} 1320 1200 0 0 {name=l56 lab=vdd}
T {pair, reference side} 1360 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1400 0 0 {name=M7
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1370 0 0 {name=l57 lab=mirror}
C {lab_pin.sym} 920 1430 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 880 1400 0 0 {name=l59 lab=mirror}
C {lab_pin.sym} 920 1400 0 0 {name=l60 lab=vss}
T {mirror diode, 2 uA} 960 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1400 0 0 {name=M8
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1370 0 0 {name=l61 lab=drive}
C {lab_pin.sym} 1320 1430 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1280 1400 0 0 {name=l63 lab=mirror}
C {lab_pin.sym} 1320 1400 0 0 {name=l64 lab=vss}
T {mirror output} 1360 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 1400 0 0 {name=R9
w=0.5e-6
l=1200e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1700 1370 0 0 {name=l65 lab=drive}
C {lab_pin.sym} 1700 1430 0 0 {name=l66 lab=mirror}
T {3.9 Mohm: first-stage gain of about 20, second pole above the loop's crossover on 52 pF} 1720 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1600 0 0 {name=M9
l=0.45u
w=2u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1570 0 0 {name=l67 lab=bias}
C {lab_pin.sym} 1320 1630 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1280 1600 0 0 {name=l69 lab=drive}
C {lab_pin.sym} 1320 1600 0 0 {name=l70 lab=vss}
T {sink: 8 uA at rest, mA on demand, small gate for a fast drive node} 1360 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 1600 0 0 {name=M10
l=2u
w=2u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 1570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 570 1630 0 0 {name=l72 lab=bias}
C {lab_pin.sym} 530 1600 0 0 {name=l73 lab=current}
C {lab_pin.sym} 570 1600 0 0 {name=l74 lab=vdd}
T {4 x reference: 8 uA source, balances M9 at rest} 610 1590 0 0 0.2 0.2 {}
T {The divider's time constant on bias and the 125 pF behind the chokes is about 9 us at slow_hot, and the follower sources only. The loop's output resistance is about 0.4 to 0.6 kohm, so a net switching charge leaves bias within the choke time constant.} 200 1720 0 0 0.2 0.2 {}

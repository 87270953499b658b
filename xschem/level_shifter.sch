v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vdd_logic}
C {iopin.sym} -400 -20 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=in_b}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {1u: complement of in, 1.2 V} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=vdd_logic}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=in_b}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd_logic}
T {2u: drives 20 um of hv gate} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M3
l=0.6u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=latch_b}
C {lab_pin.sym} 420 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l11 lab=in}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=vss}
T {40u: overpowers M5 with vdd_logic 0.9 V at slow cold} 340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M4
l=0.6u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l13 lab=latch}
C {lab_pin.sym} 820 230 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l15 lab=in_b}
C {lab_pin.sym} 820 200 0 0 {name=l16 lab=vss}
T {20u: 40 to 1 over M6} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M5
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l18 lab=latch_b}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=latch}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
T {1u: twice M6 so that latch_b wins at power-up} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M6
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l22 lab=latch}
C {lab_pin.sym} 780 0 0 0 {name=l23 lab=latch_b}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vdd}
T {0.5u: weak, latch rises off the critical edge} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=M7
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 170 0 0 {name=l25 lab=latch}
C {lab_pin.sym} 1120 230 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1080 200 0 0 {name=l27 lab=latch_b}
C {lab_pin.sym} 1120 200 0 0 {name=l28 lab=vss}
T {0.5u: keeper holds latch low while vdd_logic is absent} 1040 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=M8
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 0 {name=l29 lab=stage_1}
C {lab_pin.sym} 1420 230 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l31 lab=latch_b}
C {lab_pin.sym} 1420 200 0 0 {name=l32 lab=vss}
T {2u: small load on latch_b} 1340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=M9
l=0.5u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l34 lab=stage_1}
C {lab_pin.sym} 1380 0 0 0 {name=l35 lab=latch_b}
C {lab_pin.sym} 1420 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 200 0 0 {name=M10
l=0.6u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 170 0 0 {name=l37 lab=stage_2}
C {lab_pin.sym} 1720 230 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1680 200 0 0 {name=l39 lab=stage_1}
C {lab_pin.sym} 1720 200 0 0 {name=l40 lab=vss}
T {8u: taper of 4} 1640 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=M11
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1720 30 0 0 {name=l42 lab=stage_2}
C {lab_pin.sym} 1680 0 0 0 {name=l43 lab=stage_1}
C {lab_pin.sym} 1720 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=M12
l=0.6u
w=30u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 170 0 0 {name=l45 lab=out}
C {lab_pin.sym} 2020 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l47 lab=stage_2}
C {lab_pin.sym} 2020 200 0 0 {name=l48 lab=vss}
T {30u: 95 ohm at slow hot, 5% of the gate rppd} 1940 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M13
l=0.5u
w=80u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l50 lab=out}
C {lab_pin.sym} 1980 0 0 0 {name=l51 lab=stage_2}
C {lab_pin.sym} 2020 0 0 0 {name=l52 lab=vdd}
T {80u: 105 ohm at slow hot} 1940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -20 0 0 {name=C1
model=cap_cmim
w=3e-6
l=3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1100 -50 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1100 10 0 0 {name=l54 lab=latch_b}
T {13 fF: latch_b follows vdd at power-up} 1040 25 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -110 0 0 {name=p6 lab=out_b}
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
T {1u: complement of in on vdd_logic} -60 245 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M3
l=0.6u
w=10u
ng=1
m=4
as=1.9p
ad=1.9p
ps=10.38u
pd=10.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l9 lab=latch_b}
C {lab_pin.sym} 820 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l11 lab=in}
C {lab_pin.sym} 820 200 0 0 {name=l12 lab=vss}
T {40u: overpowers M5 down to vdd_logic 0.9 V at slow cold} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M4
l=0.6u
w=5u
ng=1
m=4
as=0.95p
ad=0.95p
ps=5.38u
pd=5.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 0 {name=l13 lab=latch}
C {lab_pin.sym} 1620 230 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l15 lab=in_b}
C {lab_pin.sym} 1620 200 0 0 {name=l16 lab=vss}
T {20u: 40 to 1 over M6} 1540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=latch_b}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=latch}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {1u: sets the fall delay, twice M6 so that latch_b wins at power-up} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M6
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l22 lab=latch}
C {lab_pin.sym} 1580 0 0 0 {name=l23 lab=latch_b}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {0.5u: weak, latch rises off the critical edge} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=M7
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 170 0 0 {name=l25 lab=latch}
C {lab_pin.sym} 2220 230 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 2180 200 0 0 {name=l27 lab=latch_b}
C {lab_pin.sym} 2220 200 0 0 {name=l28 lab=vss}
T {0.5u: keeper, holds latch low while vdd_logic is absent} 2140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=M8
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 170 0 0 {name=l29 lab=stage_1}
C {lab_pin.sym} 2820 230 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2780 200 0 0 {name=l31 lab=latch_b}
C {lab_pin.sym} 2820 200 0 0 {name=l32 lab=vss}
T {2u: small load on latch_b} 2740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=M9
l=0.5u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 2820 30 0 0 {name=l34 lab=stage_1}
C {lab_pin.sym} 2780 0 0 0 {name=l35 lab=latch_b}
C {lab_pin.sym} 2820 0 0 0 {name=l36 lab=vdd}
T {5u: switches near mid-rail} 2740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 200 0 0 {name=M10
l=0.6u
w=4u
ng=1
m=2
as=0.76p
ad=0.76p
ps=4.38u
pd=4.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 170 0 0 {name=l37 lab=stage_2}
C {lab_pin.sym} 3420 230 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 3380 200 0 0 {name=l39 lab=stage_1}
C {lab_pin.sym} 3420 200 0 0 {name=l40 lab=vss}
T {8u: taper of 4} 3340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 0 0 0 {name=M11
l=0.5u
w=10u
ng=1
m=2
as=1.9p
ad=1.9p
ps=10.38u
pd=10.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3420 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 3420 30 0 0 {name=l42 lab=stage_2}
C {lab_pin.sym} 3380 0 0 0 {name=l43 lab=stage_1}
C {lab_pin.sym} 3420 0 0 0 {name=l44 lab=vdd}
T {20u: switches near mid-rail} 3340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 200 0 0 {name=M12
l=0.6u
w=5u
ng=1
m=6
as=0.95p
ad=0.95p
ps=5.38u
pd=5.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 170 0 0 {name=l45 lab=out}
C {lab_pin.sym} 4020 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 3980 200 0 0 {name=l47 lab=stage_2}
C {lab_pin.sym} 4020 200 0 0 {name=l48 lab=vss}
T {30u: 95 ohm at slow hot, 5% of the gate rppd} 3940 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 0 0 0 {name=M13
l=0.5u
w=5u
ng=1
m=16
as=0.95p
ad=0.95p
ps=5.38u
pd=5.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4020 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 4020 30 0 0 {name=l50 lab=out}
C {lab_pin.sym} 3980 0 0 0 {name=l51 lab=stage_2}
C {lab_pin.sym} 4020 0 0 0 {name=l52 lab=vdd}
T {80u: 105 ohm at slow hot} 3940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -20 0 0 {name=C1
model=cap_cmim
w=3e-6
l=3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2200 -50 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2200 10 0 0 {name=l54 lab=latch_b}
T {14 fF: latch_b follows vdd at power-up} 2140 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 500 0 0 {name=M14
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 470 0 0 {name=l57 lab=out_b}
C {lab_pin.sym} 3420 530 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 3380 500 0 0 {name=l59 lab=stage_1}
C {lab_pin.sym} 3420 500 0 0 {name=l60 lab=vss}
T {0.5u: out_b in step with stage_2 for the body drive, 6% more load on stage_1} 3340 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 300 0 0 {name=M15
l=0.5u
w=1.25u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3420 270 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 3420 330 0 0 {name=l62 lab=out_b}
C {lab_pin.sym} 3380 300 0 0 {name=l63 lab=stage_1}
C {lab_pin.sym} 3420 300 0 0 {name=l64 lab=vdd}
T {1.25u: as M9 to M8} 3340 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 100 0 0 {name=C2
model=cap_cmim
w=18.3e-6
l=18.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 4200 70 0 0 {name=l90 lab=out}
C {lab_pin.sym} 4200 130 0 0 {name=l91 lab=vss}
T {0.5 pF: holds out near vss while vdd ramps before vdd_logic; the re-sized switch gate behind 5.6 kohm no longer loads it (powerup gate error 352 mV at tt without, 150 mV with), 50 ps on the output stage's 100 ohm} 4140 145 0 0 0.2 0.2 {}

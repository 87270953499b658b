v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=on}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=off}
C {iopin.sym} 0 -220 0 0 {name=p3 lab=level}
C {iopin.sym} 0 -260 0 0 {name=p4 lab=body}
C {iopin.sym} 0 -300 0 0 {name=p5 lab=deep_nwell}
C {iopin.sym} 0 -340 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -380 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=M1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -130 0 0 {name=l1 lab=level}
C {lab_pin.sym} 280 -100 0 0 {name=l2 lab=on}
C {lab_pin.sym} 320 -70 0 0 {name=l3 lab=feed}
C {lab_pin.sym} 320 -100 0 0 {name=l4 lab=vss}
T {4u: passes the level with 1.5 V of gate drive at slow hot; wider gains under 1% of settling} 240 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 70 0 0 {name=l5 lab=feed}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=off}
C {lab_pin.sym} 320 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=vss}
T {1u: full gate drive, the fall is set by the feeds} 240 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 -100 0 0 {name=R1
w=1e-6
l=2.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -130 0 0 {name=l9 lab=feed}
C {lab_pin.sym} 700 -70 0 0 {name=l10 lab=body}
T {3.4 kohm: floats the body 0.04 dB better than 2.4 kohm at slow hot, and a 200 um device's body still settles within 50 mV in 16 ns and 20 mV in 21 ns at slow cold; 4.8 kohm took 20 ns to 50 mV} 720 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 100 0 0 {name=R2
w=1e-6
l=2.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 700 130 0 0 {name=l12 lab=deep_nwell}
T {3.4 kohm as R1: the well junction charge leaves through both feeds, and the deep n-well floats at 10 GHz} 720 90 0 0 0.2 0.2 {}
T {on and off are the level shifter's out and out_b: M1 passes the level to the body when the device is on, M2 holds it at vss when off, and neither state carries DC current} 0 -460 0 0 0.2 0.2 {}

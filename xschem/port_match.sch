v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=port}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=node}
C {iopin.sym} 0 -220 0 0 {name=p3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=C1
model=cap_cmim
w=13e-6
l=13e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=l1 lab=port}
C {lab_pin.sym} 200 -120 0 0 {name=l2 lab=vss}
T {0.26 pF: with the 0.675 nH coil matches every node} 220 -160 0 0 0.2 0.2 {}
C {ind.sym} 400 -150 0 0 {name=L1
m=1
value=0.675n
}
C {lab_pin.sym} 400 -180 0 0 {name=l3 lab=port}
C {lab_pin.sym} 400 -120 0 0 {name=l4 lab=coil}
C {res.sym} 400 50 0 0 {name=R1
m=1
value=4.24
}
C {lab_pin.sym} 400 20 0 0 {name=l5 lab=coil}
C {lab_pin.sym} 400 80 0 0 {name=l6 lab=block}
T {Lumped model of the inductor, Q = 10 at 10 GHz. It stays outside the drawn core.} 440 -160 0 0 0.2 0.2 {}
T {4.24 ohm: 2 pi 10 GHz 0.675 nH / 10} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 700 -150 0 0 {name=C2
model=cap_rfcmim
w=68e-6
l=68e-6
wfeed=5e-6
spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l7 lab=block}
C {lab_pin.sym} 700 -120 0 0 {name=l8 lab=node}
C {lab_pin.sym} 670 -150 0 0 {name=l13 lab=vss}
T {3 x 6.9 pF DC block, RF MIM model: bottom plate and substrate network on the node side} 720 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 850 -150 0 0 {name=C3
model=cap_rfcmim
w=68e-6
l=68e-6
wfeed=5e-6
spiceprefix=X}
C {lab_pin.sym} 850 -180 0 0 {name=l9 lab=block}
C {lab_pin.sym} 850 -120 0 0 {name=l10 lab=node}
C {lab_pin.sym} 820 -150 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_rfcmim.sym} 1000 -150 0 0 {name=C4
model=cap_rfcmim
w=68e-6
l=68e-6
wfeed=5e-6
spiceprefix=X}
C {lab_pin.sym} 1000 -180 0 0 {name=l11 lab=block}
C {lab_pin.sym} 1000 -120 0 0 {name=l12 lab=node}
C {lab_pin.sym} 970 -150 0 0 {name=l15 lab=vss}

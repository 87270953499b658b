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
w=18.10e-6
l=18.10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=l1 lab=port}
C {lab_pin.sym} 200 -120 0 0 {name=l2 lab=vss}
T {0.49 pF port shunt of the TX and RX pi match, tuned on the extracted core in the finger form} 220 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 450 -150 0 0 {name=C2
model=cap_rfcmim
w=68e-6
l=68e-6
wfeed=5e-6
spiceprefix=X}
C {lab_pin.sym} 450 -180 0 0 {name=l3 lab=block}
C {lab_pin.sym} 450 -120 0 0 {name=l4 lab=port}
C {lab_pin.sym} 420 -150 0 0 {name=l5 lab=vss}
T {2 x 6.9 pF DC block: holds the switching charge, so that loss settles in 20 ns at slow hot. The bottom plates face the port, where their substrate loss meets 50 ohm.} 470 -160 0 0 0.2 0.2 {}
C {ind.sym} 700 -150 0 0 {name=L1
m=1
value=0.510n
}
C {lab_pin.sym} 700 -180 0 0 {name=l6 lab=block}
C {lab_pin.sym} 700 -120 0 0 {name=l7 lab=coil}
T {Lumped model of the inductor, Q = 10 at 10 GHz. It stays outside the drawn core. Sized with the shunt to absorb the extracted node capacitance at slow hot.} 720 -160 0 0 0.2 0.2 {}
C {res.sym} 700 50 0 0 {name=R1
m=1
value=3.20
}
C {lab_pin.sym} 700 20 0 0 {name=l8 lab=coil}
C {lab_pin.sym} 700 80 0 0 {name=l9 lab=node}
T {3.20 ohm: 2 pi 10 GHz 0.510 nH / 10} 720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 570 -300 0 0 {name=C3
model=cap_rfcmim
w=68e-6
l=68e-6
wfeed=5e-6
spiceprefix=X}
C {lab_pin.sym} 570 -330 0 0 {name=l23 lab=block}
C {lab_pin.sym} 570 -270 0 0 {name=l24 lab=port}
C {lab_pin.sym} 540 -300 0 0 {name=l25 lab=vss}

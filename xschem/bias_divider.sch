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

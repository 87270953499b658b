v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=level}
C {iopin.sym} 0 -220 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rhigh.sym} 200 -150 0 0 {name=R1
w=0.5e-6
l=72.67e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 -120 0 0 {name=l2 lab=level}
T {235 kohm with R2's 135 kohm: the on bodies sit at 0.365 of vdd, 0.4 V under mid-rail at slow hot, so that 15 dBm at TX forward-biases the on series device's junctions by under 0.5 V at every corner; 8.9 uA at typical, 9.8 uA at fast hot, a third of the old tap's impedance against a 20 dBm burst} 220 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 50 0 0 {name=R2
w=0.5e-6
l=41.67e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 20 0 0 {name=l3 lab=level}
C {lab_pin.sym} 200 80 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=C1
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=l5 lab=level}
C {lab_pin.sym} 400 -120 0 0 {name=l6 lab=vss}
T {5 x 7.4 pF: a 20 dBm burst of 50 ns at TX moved the level by 0.09 V at slow cold with this tap, against 0.14 V with 3 plates and the three-times higher tap} 420 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 -150 0 0 {name=C2
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 550 -180 0 0 {name=l7 lab=level}
C {lab_pin.sym} 550 -120 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -150 0 0 {name=C3
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l9 lab=level}
C {lab_pin.sym} 700 -120 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 850 -150 0 0 {name=C4
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 850 -180 0 0 {name=l11 lab=level}
C {lab_pin.sym} 850 -120 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -150 0 0 {name=C5
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 -180 0 0 {name=l13 lab=level}
C {lab_pin.sym} 1000 -120 0 0 {name=l14 lab=vss}

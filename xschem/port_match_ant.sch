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
w=1.14e-6
l=1.14e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=l1 lab=port}
C {lab_pin.sym} 200 -120 0 0 {name=l2 lab=vss}
T {2 fF port shunt at the kit's minimum MIM: with the re-sized core the node capacitance alone sets the match, and any larger shunt cost loss at slow hot} 220 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 450 -150 0 0 {name=C2
model=cap_rfcmim
w=68e-6
l=68e-6
wfeed=20e-6
spiceprefix=X}
C {lab_pin.sym} 450 -180 0 0 {name=l3 lab=block}
C {lab_pin.sym} 450 -120 0 0 {name=l4 lab=port}
C {lab_pin.sym} 420 -150 0 0 {name=l5 lab=vss}
T {6.9 pF DC block, one plate: the re-sized devices switch about a third of the charge that two plates were sized for, and the second plate's substrate loss cost 0.10 dB at slow hot. 20 um feed: 0.015 dB less than 5 um. The bottom plate faces the port, where its substrate loss meets 50 ohm.} 470 -160 0 0 0.2 0.2 {}
C {ind.sym} 700 -150 0 0 {name=L1
m=1
value=0.520n
}
C {lab_pin.sym} 700 -180 0 0 {name=l6 lab=block}
C {lab_pin.sym} 700 -120 0 0 {name=l7 lab=coil}
T {Lumped model of the inductor, Q = 10 at 10 GHz. It stays outside the drawn core. 0.52 nH: the worst loss of both returns at slow hot is flat within 0.01 dB from 0.48 to 0.56 nH; the lower end keeps its series resistance down.} 720 -160 0 0 0.2 0.2 {}
C {res.sym} 700 50 0 0 {name=R1
m=1
value=3.27
}
C {lab_pin.sym} 700 20 0 0 {name=l8 lab=coil}
C {lab_pin.sym} 700 80 0 0 {name=l9 lab=node}
T {3.27 ohm: 2 pi 10 GHz 0.520 nH / 10} 720 40 0 0 0.2 0.2 {}

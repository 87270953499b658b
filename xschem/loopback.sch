v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=tx_node}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=rx_node}
C {iopin.sym} 0 -220 0 0 {name=p3 lab=gate_loop_tx}
C {iopin.sym} 0 -260 0 0 {name=p4 lab=gate_loop_rx}
C {iopin.sym} 0 -300 0 0 {name=p5 lab=bias}
C {iopin.sym} 0 -340 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=M1
l=0.45u
w=4u
ng=1
m=12
as=0.86p
ad=0.76p
ps=5.10u
pd=4.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 0 {name=l1 lab=tx_node}
C {lab_pin.sym} 280 -300 0 0 {name=l2 lab=g_loop_tx}
C {lab_pin.sym} 320 -270 0 0 {name=l3 lab=inner_tx}
C {lab_pin.sym} 320 -300 0 0 {name=l4 lab=vss}
T {48 um in 4 um fingers: its off junctions on tx_node and rx_node cost 0.07 dB less at slow hot than 72 um in 1 um fingers, and the gain spread over the corners grows by 0.4 dB} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=M2
l=0.45u
w=4u
ng=1
m=12
as=0.86p
ad=0.76p
ps=5.10u
pd=4.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 0 {name=l5 lab=rx_node}
C {lab_pin.sym} 680 -300 0 0 {name=l6 lab=g_loop_rx}
C {lab_pin.sym} 720 -270 0 0 {name=l7 lab=inner_rx}
C {lab_pin.sym} 720 -300 0 0 {name=l8 lab=vss}
T {48 um in 4 um fingers: its off junctions on tx_node and rx_node cost 0.07 dB less at slow hot than 72 um in 1 um fingers, and the gain spread over the corners grows by 0.4 dB} 760 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R1
w=1e-6
l=85.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -130 0 0 {name=l9 lab=gate_loop_tx}
C {lab_pin.sym} 300 -70 0 0 {name=l10 lab=g_loop_tx}
T {22.3 kohm: 3.7 ns gate} 320 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=R2
w=1e-6
l=85.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -130 0 0 {name=l11 lab=gate_loop_rx}
C {lab_pin.sym} 700 -70 0 0 {name=l12 lab=g_loop_rx}
T {22.3 kohm: 3.7 ns gate} 720 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R3
w=2e-6
l=3.0e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 70 0 0 {name=l13 lab=inner_tx}
C {lab_pin.sym} 300 130 0 0 {name=l14 lab=inner_rx}
T {420 ohm: centres the loopback gain at -20 dB over the corners, both returns and both ANT loads, on the re-sized core} 320 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 100 0 0 {name=R4
w=2e-6
l=119.92e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 550 70 0 0 {name=l15 lab=inner_tx}
C {lab_pin.sym} 550 130 0 0 {name=l16 lab=arm_tx}
T {15.6 kohm arm: nearly open, so the series arm and the leak set the gain} 570 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=R5
w=2e-6
l=119.92e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 70 0 0 {name=l17 lab=inner_rx}
C {lab_pin.sym} 800 130 0 0 {name=l18 lab=arm_rx}
C {sg13g2_pr/cap_cmim.sym} 550 300 0 0 {name=C1
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 550 270 0 0 {name=l19 lab=arm_tx}
C {lab_pin.sym} 550 330 0 0 {name=l20 lab=vss}
T {7.4 pF arm return} 570 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C2
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l21 lab=arm_rx}
C {lab_pin.sym} 800 330 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rhigh.sym} 1050 100 0 0 {name=R6
w=0.5e-6
l=6.66e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1050 70 0 0 {name=l23 lab=bias}
C {lab_pin.sym} 1050 130 0 0 {name=l24 lab=inner_tx}
T {20 kohm choke} 1070 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 100 0 0 {name=R7
w=0.5e-6
l=6.66e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 70 0 0 {name=l25 lab=bias}
C {lab_pin.sym} 1300 130 0 0 {name=l26 lab=inner_rx}

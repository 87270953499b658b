v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=tx_node}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=ant_node}
C {iopin.sym} 0 -220 0 0 {name=p3 lab=rx_node}
C {iopin.sym} 0 -260 0 0 {name=p4 lab=gate_tx_series}
C {iopin.sym} 0 -300 0 0 {name=p5 lab=gate_rx_series}
C {iopin.sym} 0 -340 0 0 {name=p6 lab=gate_tx_shunt}
C {iopin.sym} 0 -380 0 0 {name=p7 lab=gate_rx_shunt}
C {iopin.sym} 0 -420 0 0 {name=p8 lab=gate_ant_shunt}
C {iopin.sym} 0 -460 0 0 {name=p9 lab=bias}
C {iopin.sym} 0 -500 0 0 {name=p10 lab=vss}
C {iopin.sym} 0 -540 0 0 {name=p11 lab=vss_rf}
C {iopin.sym} 0 -580 0 0 {name=p12 lab=body_tx_series}
C {iopin.sym} 0 -620 0 0 {name=p13 lab=body_rx_series}
C {iopin.sym} 0 -660 0 0 {name=p14 lab=body_tx_shunt}
C {iopin.sym} 0 -700 0 0 {name=p15 lab=body_rx_shunt}
C {iopin.sym} 0 -740 0 0 {name=p16 lab=body_ant_shunt}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=M1
l=0.45u
w=4u
ng=1
m=50
as=0.86p
ad=0.76p
ps=5.10u
pd=4.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 0 {name=l1 lab=tx_node}
C {lab_pin.sym} 280 -300 0 0 {name=l2 lab=g_tx_series}
C {lab_pin.sym} 320 -270 0 0 {name=l3 lab=ant_node}
C {lab_pin.sym} 320 -300 0 0 {name=l4 lab=body_tx_series}
T {200 um in 4 um fingers, own isolated p-well: 240 um gains 0.1 dB at slow hot and leaves 25.4 dB of isolation} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=M2
l=0.45u
w=4u
ng=1
m=50
as=0.86p
ad=0.76p
ps=5.10u
pd=4.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 0 {name=l5 lab=ant_node}
C {lab_pin.sym} 680 -300 0 0 {name=l6 lab=g_rx_series}
C {lab_pin.sym} 720 -270 0 0 {name=l7 lab=rx_node}
C {lab_pin.sym} 720 -300 0 0 {name=l8 lab=body_rx_series}
T {200 um in 4 um fingers, own isolated p-well: 240 um gains 0.1 dB at slow hot and leaves 25.4 dB of isolation} 760 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -300 0 0 {name=M3
l=0.45u
w=4u
ng=1
m=47
as=0.86p
ad=0.76p
ps=5.10u
pd=4.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -330 0 0 {name=l9 lab=tx_node}
C {lab_pin.sym} 1080 -300 0 0 {name=l10 lab=g_tx_shunt}
C {lab_pin.sym} 1120 -270 0 0 {name=l11 lab=return_tx}
C {lab_pin.sym} 1120 -300 0 0 {name=l12 lab=body_tx_shunt}
T {188 um in 4 um fingers, own isolated p-well: isolation 26.9 dB at slow hot 1 pH; 176 um gains 0.015 dB and loses 0.5 dB} 1160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -300 0 0 {name=M4
l=0.45u
w=4u
ng=1
m=47
as=0.86p
ad=0.76p
ps=5.10u
pd=4.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -330 0 0 {name=l13 lab=rx_node}
C {lab_pin.sym} 1480 -300 0 0 {name=l14 lab=g_rx_shunt}
C {lab_pin.sym} 1520 -270 0 0 {name=l15 lab=return_rx}
C {lab_pin.sym} 1520 -300 0 0 {name=l16 lab=body_rx_shunt}
T {188 um in 4 um fingers, own isolated p-well: isolation 26.9 dB at slow hot 1 pH; 176 um gains 0.015 dB and loses 0.5 dB} 1560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -300 0 0 {name=M5
l=0.45u
w=4u
ng=1
m=38
as=0.86p
ad=0.76p
ps=5.10u
pd=4.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -330 0 0 {name=l17 lab=ant_node}
C {lab_pin.sym} 1880 -300 0 0 {name=l18 lab=g_ant_shunt}
C {lab_pin.sym} 1920 -270 0 0 {name=l19 lab=return_ant}
C {lab_pin.sym} 1920 -300 0 0 {name=l20 lab=body_ant_shunt}
T {152 um in 4 um fingers, own isolated p-well: holds ant_node in loopback; 120 um leaks 2 dB more} 1960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R1
w=1e-6
l=21.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -130 0 0 {name=l21 lab=gate_tx_series}
C {lab_pin.sym} 300 -70 0 0 {name=l22 lab=g_tx_series}
T {5.56 kohm: about 2.6 ns with the on gate (2.3 fF/um), floats the gate at 10 GHz, 0.14 dB less loss than 1.4 kohm at slow hot} 320 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=R2
w=1e-6
l=21.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -130 0 0 {name=l23 lab=gate_rx_series}
C {lab_pin.sym} 700 -70 0 0 {name=l24 lab=g_rx_series}
T {5.56 kohm: about 2.6 ns with the on gate (2.3 fF/um), floats the gate at 10 GHz, 0.14 dB less loss than 1.4 kohm at slow hot} 720 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -100 0 0 {name=R3
w=1e-6
l=22.88e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1100 -130 0 0 {name=l25 lab=gate_tx_shunt}
C {lab_pin.sym} 1100 -70 0 0 {name=l26 lab=g_tx_shunt}
T {5.95 kohm: about 2.6 ns with the on gate, as the series gates} 1120 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -100 0 0 {name=R4
w=1e-6
l=22.88e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 -130 0 0 {name=l27 lab=gate_rx_shunt}
C {lab_pin.sym} 1500 -70 0 0 {name=l28 lab=g_rx_shunt}
T {5.95 kohm: about 2.6 ns with the on gate, as the series gates} 1520 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 -100 0 0 {name=R5
w=1e-6
l=22.88e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1900 -130 0 0 {name=l29 lab=gate_ant_shunt}
C {lab_pin.sym} 1900 -70 0 0 {name=l30 lab=g_ant_shunt}
T {5.95 kohm: about 2.1 ns with the on gate, as the other shunts} 1920 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 100 0 0 {name=R6
w=0.5e-6
l=2.3e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 70 0 0 {name=l31 lab=bias}
C {lab_pin.sym} 300 130 0 0 {name=l32 lab=tx_node}
T {7.8 kohm chokes on the through nodes (R6 to R8): 3.9 kohm cost about 0.04 dB each across 50 ohm, and the charge on the one-plate DC block still decays in 54 ns; 3.9 kohm on the returns (R9 to R11), where the shunt's 22 pF sets the time constant} 320 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 550 100 0 0 {name=R7
w=0.5e-6
l=2.3e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 550 70 0 0 {name=l33 lab=bias}
C {lab_pin.sym} 550 130 0 0 {name=l34 lab=ant_node}
C {sg13g2_pr/rhigh.sym} 800 100 0 0 {name=R8
w=0.5e-6
l=2.3e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 70 0 0 {name=l35 lab=bias}
C {lab_pin.sym} 800 130 0 0 {name=l36 lab=rx_node}
C {sg13g2_pr/rhigh.sym} 1050 100 0 0 {name=R9
w=0.5e-6
l=1.11e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1050 70 0 0 {name=l37 lab=bias}
C {lab_pin.sym} 1050 130 0 0 {name=l38 lab=return_tx}
C {sg13g2_pr/rhigh.sym} 1300 100 0 0 {name=R10
w=0.5e-6
l=1.11e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 70 0 0 {name=l39 lab=bias}
C {lab_pin.sym} 1300 130 0 0 {name=l40 lab=return_rx}
C {sg13g2_pr/rhigh.sym} 1550 100 0 0 {name=R11
w=0.5e-6
l=1.11e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1550 70 0 0 {name=l41 lab=bias}
C {lab_pin.sym} 1550 130 0 0 {name=l42 lab=return_ant}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C1
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l43 lab=return_tx}
C {lab_pin.sym} 300 330 0 0 {name=l44 lab=vss_rf}
T {3 x 7.4 pF to vss_rf, the shunt returns' own ground: 0.7 ohm at 10 GHz} 320 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 300 0 0 {name=C2
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 450 270 0 0 {name=l45 lab=return_tx}
C {lab_pin.sym} 450 330 0 0 {name=l46 lab=vss_rf}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C3
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l47 lab=return_tx}
C {lab_pin.sym} 600 330 0 0 {name=l48 lab=vss_rf}
C {sg13g2_pr/cap_cmim.sym} 750 300 0 0 {name=C4
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 750 270 0 0 {name=l49 lab=return_rx}
C {lab_pin.sym} 750 330 0 0 {name=l50 lab=vss_rf}
T {3 x 7.4 pF to vss_rf, the shunt returns' own ground: 0.7 ohm at 10 GHz} 770 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=C5
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l51 lab=return_rx}
C {lab_pin.sym} 900 330 0 0 {name=l52 lab=vss_rf}
C {sg13g2_pr/cap_cmim.sym} 1050 300 0 0 {name=C6
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1050 270 0 0 {name=l53 lab=return_rx}
C {lab_pin.sym} 1050 330 0 0 {name=l54 lab=vss_rf}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C7
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l55 lab=return_ant}
C {lab_pin.sym} 1200 330 0 0 {name=l56 lab=vss_rf}
T {3 x 7.4 pF to vss_rf, the shunt returns' own ground: 0.7 ohm at 10 GHz} 1220 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 300 0 0 {name=C8
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1350 270 0 0 {name=l57 lab=return_ant}
C {lab_pin.sym} 1350 330 0 0 {name=l58 lab=vss_rf}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C9
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l59 lab=return_ant}
C {lab_pin.sym} 1500 330 0 0 {name=l60 lab=vss_rf}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=drain}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=gate}
C {iopin.sym} 0 -220 0 0 {name=p3 lab=source}
C {iopin.sym} 0 -260 0 0 {name=p4 lab=body}
C {iopin.sym} 0 -300 0 0 {name=p5 lab=deep_nwell}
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
C {lab_pin.sym} 320 -330 0 0 {name=l1 lab=drain}
C {lab_pin.sym} 280 -300 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 320 -270 0 0 {name=l3 lab=source}
C {lab_pin.sym} 320 -300 0 0 {name=l4 lab=body}
T {48 um in 4 um fingers: the finger width of the redesign, junction areas as drawn} 360 -260 0 0 0.2 0.2 {}
T {body and deep_nwell are the isolated p-well and its deep n-well, whose junctions stand in the level above} 0 -420 0 0 0.2 0.2 {}

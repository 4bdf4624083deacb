v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode_mirror  NMOS cascoded current mirror, reference diode-connected through its cascode} -180 -200 0 0 0.4 0.4 {}
N 20 -80 20 -30 {lab=iin}
N -140 -80 20 -80 {lab=iin}
N -180 -80 -140 -80 {lab=iin}
N -140 -80 -140 120 {lab=iin}
N -140 120 -20 120 {lab=iin}
N -60 0 -20 0 {lab=gc}
N 20 30 20 60 {lab=x1}
N 20 60 20 90 {lab=x1}
N 20 60 70 60 {lab=x1}
N 320 -80 320 -30 {lab=out}
N 320 -80 340 -80 {lab=out}
N 240 0 280 0 {lab=gc}
N 240 120 280 120 {lab=iin}
N 320 30 320 60 {lab=x2}
N 320 60 320 90 {lab=x2}
N 320 60 370 60 {lab=x2}
N 20 150 20 200 {lab=vss}
N 20 200 320 200 {lab=vss}
N 320 150 320 200 {lab=vss}
N 320 200 360 200 {lab=vss}
N 20 0 70 0 {lab=vss}
N 20 120 70 120 {lab=vss}
N 320 0 370 0 {lab=vss}
N 320 120 370 120 {lab=vss}
N 540 0 580 0 {lab=iin}
N 620 -60 620 -30 {lab=vss}
N 620 -60 660 -60 {lab=vss}
N 620 0 660 0 {lab=vss}
N 620 30 620 60 {lab=vss}
N 620 60 660 60 {lab=vss}
N 840 0 880 0 {lab=gc}
N 920 -60 920 -30 {lab=x1}
N 920 -60 960 -60 {lab=x1}
N 920 0 960 0 {lab=vss}
N 920 30 920 60 {lab=x1}
N 920 60 960 60 {lab=x1}
N 1140 0 1180 0 {lab=gc}
N 1220 -60 1220 -30 {lab=x2}
N 1220 -60 1260 -60 {lab=x2}
N 1220 0 1260 0 {lab=vss}
N 1220 30 1220 60 {lab=x2}
N 1220 60 1260 60 {lab=x2}
C {iopin.sym} -180 -80 2 0 {name=p1 lab=iin}
C {iopin.sym} 340 -80 0 0 {name=p2 lab=out}
C {iopin.sym} -60 0 2 0 {name=p3 lab=gc}
C {iopin.sym} 360 200 0 0 {name=p4 lab=vss}
C {lab_pin.sym} 70 60 0 1 {name=l1 lab=x1}
C {lab_pin.sym} 370 60 0 1 {name=l2 lab=x2}
C {lab_pin.sym} 240 0 0 0 {name=l3 lab=gc}
C {lab_pin.sym} 240 120 0 0 {name=l4 lab=iin}
C {lab_pin.sym} 70 0 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 70 120 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 370 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 370 120 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=M1
model=sg13_hv_nmos
w=5u
l=1u
ng=1
m=4
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 120 0 0 {name=M2
model=sg13_hv_nmos
w=5u
l=1u
ng=1
m=56
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M3
model=sg13_hv_nmos
w=5u
l=1u
ng=1
m=4
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M4
model=sg13_hv_nmos
w=5u
l=1u
ng=1
m=56
spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l9 lab=iin}
C {lab_pin.sym} 660 -60 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=dummy_mirror
model=sg13_hv_nmos
w=5u
l=1u
ng=1
m=4
spiceprefix=X}
C {lab_pin.sym} 840 0 0 0 {name=l13 lab=gc}
C {lab_pin.sym} 960 -60 0 1 {name=l14 lab=x1}
C {lab_pin.sym} 960 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 960 60 0 1 {name=l16 lab=x1}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=dummy_x1
model=sg13_hv_nmos
w=5u
l=1u
ng=1
m=4
spiceprefix=X}
C {lab_pin.sym} 1140 0 0 0 {name=l17 lab=gc}
C {lab_pin.sym} 1260 -60 0 1 {name=l18 lab=x2}
C {lab_pin.sym} 1260 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1260 60 0 1 {name=l20 lab=x2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=dummy_x2
model=sg13_hv_nmos
w=5u
l=1u
ng=1
m=8
spiceprefix=X}

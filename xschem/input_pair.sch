v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_pair  interdigitated NMOS differential pair with dummies} -100 -200 0 0 0.4 0.4 {}
N -60 0 -20 0 {lab=ga}
N 240 0 280 0 {lab=gb}
N 20 -80 20 -30 {lab=da}
N 20 -80 40 -80 {lab=da}
N 320 -80 320 -30 {lab=db}
N 320 -80 340 -80 {lab=db}
N 20 30 20 80 {lab=s}
N 20 80 320 80 {lab=s}
N 320 30 320 80 {lab=s}
N 320 80 360 80 {lab=s}
N 20 0 70 0 {lab=vss}
N 320 0 370 0 {lab=vss}
N 540 0 580 0 {lab=vss}
N 620 -60 620 -30 {lab=s}
N 620 -60 660 -60 {lab=s}
N 620 0 660 0 {lab=vss}
N 620 30 620 60 {lab=s}
N 620 60 660 60 {lab=s}
C {iopin.sym} -60 0 2 0 {name=p1 lab=ga}
C {iopin.sym} 240 0 2 0 {name=p2 lab=gb}
C {iopin.sym} 40 -80 0 0 {name=p3 lab=da}
C {iopin.sym} 340 -80 0 0 {name=p4 lab=db}
C {iopin.sym} 360 80 0 0 {name=p5 lab=s}
C {iopin.sym} 360 160 0 0 {name=p6 lab=vss}
C {lab_pin.sym} 70 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 370 0 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=a
model=sg13_hv_nmos
w=10u
l=0.6u
ng=1
m=12
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=b
model=sg13_hv_nmos
w=10u
l=0.6u
ng=1
m=12
spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 660 -60 0 1 {name=l4 lab=s}
C {lab_pin.sym} 660 0 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 660 60 0 1 {name=l6 lab=s}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=dummy
model=sg13_hv_nmos
w=10u
l=0.6u
ng=1
m=2
spiceprefix=X}

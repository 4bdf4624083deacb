v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transmission_gate  switch from a to b with half-size dummies on b} -100 -200 0 0 0.4 0.4 {}
N -60 0 -20 0 {lab=clk}
N 20 -30 60 -30 {lab=a}
N 20 0 60 0 {lab=vss}
N 20 30 60 30 {lab=b}
N 240 0 280 0 {lab=clkb}
N 320 -30 360 -30 {lab=b}
N 320 0 360 0 {lab=vdd}
N 320 30 360 30 {lab=a}
N 540 0 580 0 {lab=clkb}
N 620 -30 660 -30 {lab=b}
N 620 0 660 0 {lab=vss}
N 620 30 660 30 {lab=b}
N 840 0 880 0 {lab=clk}
N 920 -30 960 -30 {lab=b}
N 920 0 960 0 {lab=vdd}
N 920 30 960 30 {lab=b}
C {iopin.sym} -60 160 0 0 {name=p1 lab=a}
C {iopin.sym} 90 160 0 0 {name=p2 lab=b}
C {iopin.sym} 240 160 0 0 {name=p3 lab=clk}
C {iopin.sym} 390 160 0 0 {name=p4 lab=clkb}
C {iopin.sym} 540 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 690 160 0 0 {name=p6 lab=vss}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 60 -30 0 1 {name=l2 lab=a}
C {lab_pin.sym} 60 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 60 30 0 1 {name=l4 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=main_n
model=sg13_hv_nmos
w=4u
l=0.45u
ng=1
m=4
spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 360 -30 0 1 {name=l6 lab=b}
C {lab_pin.sym} 360 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 360 30 0 1 {name=l8 lab=a}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=main_p
model=sg13_hv_pmos
w=12u
l=0.40u
ng=1
m=4
spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 660 -30 0 1 {name=l10 lab=b}
C {lab_pin.sym} 660 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 30 0 1 {name=l12 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=dummy_n
model=sg13_hv_nmos
w=4u
l=0.45u
ng=1
m=2
spiceprefix=X}
C {lab_pin.sym} 840 0 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 960 -30 0 1 {name=l14 lab=b}
C {lab_pin.sym} 960 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 960 30 0 1 {name=l16 lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=dummy_p
model=sg13_hv_pmos
w=12u
l=0.40u
ng=1
m=2
spiceprefix=X}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_array_min_unit  two capacitors of four 2 x 2.3 um units, the smallest unit the generator draws} -40 -200 0 0 0.4 0.4 {}
N 0 -80 0 -30 {lab=a_top}
N 0 -80 20 -80 {lab=a_top}
N 0 30 0 80 {lab=a_bot}
N 0 80 20 80 {lab=a_bot}
N 200 -80 200 -30 {lab=b_top}
N 200 -80 220 -80 {lab=b_top}
N 200 30 200 80 {lab=b_bot}
N 200 80 220 80 {lab=b_bot}
N 400 -60 400 -30 {lab=vss}
N 400 -60 460 -60 {lab=vss}
N 460 -60 460 0 {lab=vss}
N 460 0 460 60 {lab=vss}
N 400 60 460 60 {lab=vss}
N 400 30 400 60 {lab=vss}
N 460 0 500 0 {lab=vss}
N 460 -60 560 -60 {lab=vss}
N 560 -60 560 -30 {lab=vss}
N 460 60 560 60 {lab=vss}
N 560 30 560 60 {lab=vss}
C {iopin.sym} 20 -80 0 0 {name=p1 lab=a_top}
C {iopin.sym} 20 80 0 0 {name=p2 lab=a_bot}
C {iopin.sym} 220 -80 0 0 {name=p3 lab=b_top}
C {iopin.sym} 220 80 0 0 {name=p4 lab=b_bot}
C {iopin.sym} 500 0 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=a
model=cap_cmim
w=2u
l=2.3u
m=4
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=b
model=cap_cmim
w=2u
l=2.3u
m=4
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=dummy_rows_corners
model=cap_cmim
w=2u
l=2u
m=12
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=dummy_columns
model=cap_cmim
w=2u
l=2.3u
m=4
spiceprefix=X}

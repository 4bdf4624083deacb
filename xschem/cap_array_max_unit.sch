v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_array_max_unit  Cs and Ch of two matched paths (Ch = 2 Cs) of 30 x 30 um units, the largest unit the generator draws} -40 -200 0 0 0.4 0.4 {}
N 0 -80 0 -30 {lab=cs_a_top}
N 0 -80 20 -80 {lab=cs_a_top}
N 0 30 0 80 {lab=cs_a_bot}
N 0 80 20 80 {lab=cs_a_bot}
N 200 -80 200 -30 {lab=cs_b_top}
N 200 -80 220 -80 {lab=cs_b_top}
N 200 30 200 80 {lab=cs_b_bot}
N 200 80 220 80 {lab=cs_b_bot}
N 400 -80 400 -30 {lab=ch_a_top}
N 400 -80 420 -80 {lab=ch_a_top}
N 400 30 400 80 {lab=ch_a_bot}
N 400 80 420 80 {lab=ch_a_bot}
N 600 -80 600 -30 {lab=ch_b_top}
N 600 -80 620 -80 {lab=ch_b_top}
N 600 30 600 80 {lab=ch_b_bot}
N 600 80 620 80 {lab=ch_b_bot}
N 800 -60 800 -30 {lab=vss}
N 800 -60 860 -60 {lab=vss}
N 860 -60 860 0 {lab=vss}
N 860 0 860 60 {lab=vss}
N 800 60 860 60 {lab=vss}
N 800 30 800 60 {lab=vss}
N 860 0 900 0 {lab=vss}
N 860 -60 960 -60 {lab=vss}
N 960 -60 1120 -60 {lab=vss}
N 960 -60 960 -30 {lab=vss}
N 1120 -60 1120 -30 {lab=vss}
N 860 60 960 60 {lab=vss}
N 960 60 1120 60 {lab=vss}
N 960 30 960 60 {lab=vss}
N 1120 30 1120 60 {lab=vss}
C {iopin.sym} 20 -80 0 0 {name=p1 lab=cs_a_top}
C {iopin.sym} 20 80 0 0 {name=p2 lab=cs_a_bot}
C {iopin.sym} 220 -80 0 0 {name=p3 lab=cs_b_top}
C {iopin.sym} 220 80 0 0 {name=p4 lab=cs_b_bot}
C {iopin.sym} 420 -80 0 0 {name=p5 lab=ch_a_top}
C {iopin.sym} 420 80 0 0 {name=p6 lab=ch_a_bot}
C {iopin.sym} 620 -80 0 0 {name=p7 lab=ch_b_top}
C {iopin.sym} 620 80 0 0 {name=p8 lab=ch_b_bot}
C {iopin.sym} 900 0 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=cs_a
model=cap_cmim
w=30u
l=30u
m=2
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=cs_b
model=cap_cmim
w=30u
l=30u
m=2
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=ch_a
model=cap_cmim
w=30u
l=30u
m=4
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=ch_b
model=cap_cmim
w=30u
l=30u
m=4
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=dummy_rows
model=cap_cmim
w=30u
l=2u
m=12
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=dummy_columns
model=cap_cmim
w=2u
l=30u
m=4
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=dummy_corners
model=cap_cmim
w=2u
l=2u
m=4
spiceprefix=X}

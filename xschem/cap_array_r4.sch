v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_array_r4  Cs and Ch of one resonator (Ch = 4 Cs), top plates on the summing nodes} -40 -200 0 0 0.4 0.4 {}
N 0 -80 0 -30 {lab=cs_ap_top}
N 0 -80 20 -80 {lab=cs_ap_top}
N 0 30 0 80 {lab=cs_ap_bot}
N 0 80 20 80 {lab=cs_ap_bot}
N 200 -80 200 -30 {lab=cs_an_top}
N 200 -80 220 -80 {lab=cs_an_top}
N 200 30 200 80 {lab=cs_an_bot}
N 200 80 220 80 {lab=cs_an_bot}
N 400 -80 400 -30 {lab=cs_bp_top}
N 400 -80 420 -80 {lab=cs_bp_top}
N 400 30 400 80 {lab=cs_bp_bot}
N 400 80 420 80 {lab=cs_bp_bot}
N 600 -80 600 -30 {lab=cs_bn_top}
N 600 -80 620 -80 {lab=cs_bn_top}
N 600 30 600 80 {lab=cs_bn_bot}
N 600 80 620 80 {lab=cs_bn_bot}
N 800 -80 800 -30 {lab=ch_ap_top}
N 800 -80 820 -80 {lab=ch_ap_top}
N 800 30 800 80 {lab=ch_ap_bot}
N 800 80 820 80 {lab=ch_ap_bot}
N 1000 -80 1000 -30 {lab=ch_an_top}
N 1000 -80 1020 -80 {lab=ch_an_top}
N 1000 30 1000 80 {lab=ch_an_bot}
N 1000 80 1020 80 {lab=ch_an_bot}
N 1200 -80 1200 -30 {lab=ch_bp_top}
N 1200 -80 1220 -80 {lab=ch_bp_top}
N 1200 30 1200 80 {lab=ch_bp_bot}
N 1200 80 1220 80 {lab=ch_bp_bot}
N 1400 -80 1400 -30 {lab=ch_bn_top}
N 1400 -80 1420 -80 {lab=ch_bn_top}
N 1400 30 1400 80 {lab=ch_bn_bot}
N 1400 80 1420 80 {lab=ch_bn_bot}
N 1600 -60 1600 -30 {lab=vss}
N 1600 -60 1660 -60 {lab=vss}
N 1660 -60 1660 0 {lab=vss}
N 1660 0 1660 60 {lab=vss}
N 1600 60 1660 60 {lab=vss}
N 1600 30 1600 60 {lab=vss}
N 1660 0 1700 0 {lab=vss}
N 1660 -60 1760 -60 {lab=vss}
N 1760 -60 1920 -60 {lab=vss}
N 1760 -60 1760 -30 {lab=vss}
N 1920 -60 1920 -30 {lab=vss}
N 1660 60 1760 60 {lab=vss}
N 1760 60 1920 60 {lab=vss}
N 1760 30 1760 60 {lab=vss}
N 1920 30 1920 60 {lab=vss}
C {iopin.sym} 20 -80 0 0 {name=p1 lab=cs_ap_top}
C {iopin.sym} 20 80 0 0 {name=p2 lab=cs_ap_bot}
C {iopin.sym} 220 -80 0 0 {name=p3 lab=cs_an_top}
C {iopin.sym} 220 80 0 0 {name=p4 lab=cs_an_bot}
C {iopin.sym} 420 -80 0 0 {name=p5 lab=cs_bp_top}
C {iopin.sym} 420 80 0 0 {name=p6 lab=cs_bp_bot}
C {iopin.sym} 620 -80 0 0 {name=p7 lab=cs_bn_top}
C {iopin.sym} 620 80 0 0 {name=p8 lab=cs_bn_bot}
C {iopin.sym} 820 -80 0 0 {name=p9 lab=ch_ap_top}
C {iopin.sym} 820 80 0 0 {name=p10 lab=ch_ap_bot}
C {iopin.sym} 1020 -80 0 0 {name=p11 lab=ch_an_top}
C {iopin.sym} 1020 80 0 0 {name=p12 lab=ch_an_bot}
C {iopin.sym} 1220 -80 0 0 {name=p13 lab=ch_bp_top}
C {iopin.sym} 1220 80 0 0 {name=p14 lab=ch_bp_bot}
C {iopin.sym} 1420 -80 0 0 {name=p15 lab=ch_bn_top}
C {iopin.sym} 1420 80 0 0 {name=p16 lab=ch_bn_bot}
C {iopin.sym} 1700 0 0 0 {name=p17 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=cs_ap
model=cap_cmim
w=12.86u
l=12.86u
m=2
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=cs_an
model=cap_cmim
w=12.86u
l=12.86u
m=2
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=cs_bp
model=cap_cmim
w=12.86u
l=12.86u
m=2
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=cs_bn
model=cap_cmim
w=12.86u
l=12.86u
m=2
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=ch_ap
model=cap_cmim
w=12.86u
l=12.86u
m=8
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=ch_an
model=cap_cmim
w=12.86u
l=12.86u
m=8
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=ch_bp
model=cap_cmim
w=12.86u
l=12.86u
m=8
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=ch_bn
model=cap_cmim
w=12.86u
l=12.86u
m=8
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=dummy_rows
model=cap_cmim
w=12.86u
l=2u
m=20
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=dummy_columns
model=cap_cmim
w=2u
l=12.86u
m=8
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1920 0 0 0 {name=dummy_corners
model=cap_cmim
w=2u
l=2u
m=4
spiceprefix=X}

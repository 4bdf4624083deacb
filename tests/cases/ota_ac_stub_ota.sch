v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota stand-in for netlisting benches before the cell is drawn; the tests replace its empty body} -100 -120 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 40 0 0 {name=p2 lab=inn}
C {opin.sym} 200 0 0 0 {name=p3 lab=outp}
C {opin.sym} 200 40 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 80 0 0 {name=p5 lab=cmc}
C {opin.sym} 200 80 0 0 {name=p6 lab=vbn}
C {ipin.sym} 0 120 0 0 {name=p7 lab=ibias}
C {iopin.sym} 0 160 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p9 lab=vss}
C {res.sym} 400 30 0 0 {name=r_outp value=1g}
C {lab_pin.sym} 400 0 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 400 60 0 0 {name=l2 lab=vss}
C {res.sym} 520 30 0 0 {name=r_outn value=1g}
C {lab_pin.sym} 520 0 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 520 60 0 0 {name=l4 lab=vss}
C {res.sym} 640 30 0 0 {name=r_vbn value=1g}
C {lab_pin.sym} 640 0 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 640 60 0 0 {name=l6 lab=vss}

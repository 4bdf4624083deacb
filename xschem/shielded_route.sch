v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shielded_route  summing-node pair sa and sb with vss shields and plane; wiring only} -100 -120 0 0 0.4 0.4 {}
C {iopin.sym} -60 0 0 0 {name=p1 lab=sa}
C {iopin.sym} 90 0 0 0 {name=p2 lab=sb}
C {iopin.sym} 240 0 0 0 {name=p3 lab=vss}

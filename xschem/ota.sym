v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xota"
}
V {}
S {}
E {}
L 4 -80 -100 -80 100 {}
L 4 -80 -100 100 0 {}
L 4 -80 100 100 0 {}
L 4 -120 -40 -80 -40 {}
L 4 -120 40 -80 40 {}
L 4 100 0 100 0 {}
L 4 60 -20 120 -20 {}
L 4 60 20 120 20 {}
L 4 -20 -120 -20 -67 {}
L 4 -20 67 -20 120 {}
L 4 20 -120 20 -78 {}
L 4 20 78 20 120 {}
L 4 -120 80 -80 80 {}
L 4 60 -60 120 -60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
B 5 17.5 117.5 22.5 122.5 {name=cmc dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=vbn dir=out}
B 5 -122.5 77.5 -117.5 82.5 {name=ibias dir=in}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vdd dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=vss dir=inout}
T {+} -72 -52 0 0 0.3 0.3 {}
T {-} -72 28 0 0 0.3 0.3 {}
T {inp} -115 -55 0 0 0.2 0.2 {}
T {inn} -115 25 0 0 0.2 0.2 {}
T {ibias} -115 65 0 0 0.2 0.2 {}
T {outp} 95 -35 0 0 0.2 0.2 {}
T {outn} 95 5 0 0 0.2 0.2 {}
T {vbn} 95 -75 0 0 0.2 0.2 {}
T {cmc} 25 100 0 0 0.2 0.2 {}
T {vdd} -15 -118 0 0 0.2 0.2 {}
T {vss} -15 100 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} -60 -130 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xtg"
}
V {}
S {}
E {}
L 4 -60 0 -30 0 {}
L 4 30 0 60 0 {}
L 4 -30 -20 -30 20 {}
L 4 -30 -20 30 20 {}
L 4 -30 20 30 -20 {}
L 4 30 -20 30 20 {}
L 4 -20 -40 -20 -13 {}
L 4 20 -40 20 -13 {}
L 4 -20 40 -20 13 {}
L 4 20 40 20 13 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
B 5 -22.5 -42.5 -17.5 -37.5 {name=clk dir=inout}
B 5 17.5 -42.5 22.5 -37.5 {name=clkb dir=inout}
B 5 -22.5 37.5 -17.5 42.5 {name=vdd dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=vss dir=inout}
T {a} -55 -14 0 0 0.2 0.2 {}
T {b} 45 -14 0 0 0.2 0.2 {}
T {clk} -40 -52 0 0 0.15 0.15 {}
T {clkb} 10 -52 0 0 0.15 0.15 {}
T {vdd} -40 42 0 0 0.15 0.15 {}
T {vss} 10 42 0 0 0.15 0.15 {}
T {@name} 35 -32 0 0 0.2 0.2 {}

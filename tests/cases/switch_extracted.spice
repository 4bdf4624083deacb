* transmission_gate written for the tests in the form of signoff's extracted netlist: flat, one finger a device,
* junction areas given, dummies at the ends of each row
.subckt transmission_gate a b clk clkb vdd vss
X0 b clkb b vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X1 b clk a vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
X2 a clk b vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
X3 b clk a vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
X4 a clk b vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
X5 b clkb b vss sg13_hv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.45u pre_layout=0
X6 b clk b vdd sg13_hv_pmos ad=2.28p pd=12.38u as=4.08p ps=24.68u w=12u l=0.4u pre_layout=0
X7 b clkb a vdd sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.4u pre_layout=0
X8 a clkb b vdd sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.4u pre_layout=0
X9 b clkb a vdd sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.4u pre_layout=0
X10 a clkb b vdd sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.4u pre_layout=0
X11 b clk b vdd sg13_hv_pmos ad=2.28p pd=12.38u
+ as=0 ps=0 w=12u l=0.4u pre_layout=0
Cw0 a b 1.2e-15
Cw1 a clk 0.9e-15
Cw2 a clkb 0.8e-15
Cw3 b clk 1.1e-15
Cw4 b clkb 1.0e-15
Cw5 b vss 2.4e-15
Cw6 clk vss 3.1e-15
Cw7 clkb vss 2.9e-15
.ends transmission_gate

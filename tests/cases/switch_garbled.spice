* transmission_gate netlist with a damaged device line
.subckt transmission_gate a b clk clkb vdd vss
Xmain_n a clk b vss sg13_hv_nmos w=4u l=0.45u ng=1 m=4
Xmain_p a clkb b vdd sg13_hv_pm@s w=1%u l=0.40u ng=1 m=
Xdummy_n b clkb b vss sg13_hv_nmos w=4u l=0.45u ng=1 m=2
Xdummy_p b clk b vdd sg13_hv_pmos w=12u l=0.40u ng=1 m=2
.ends

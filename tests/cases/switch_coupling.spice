* transmission_gate stand-in for the charge method: an ideal switch from a to b that opens as clk falls
* through 3.29 V, and 10 fF from clk onto b
.subckt transmission_gate a b clk clkb vdd vss
sgate a b clk vss gate
ccouple clk b 10f
rclkb clkb vss 1meg
rvdd vdd vss 1meg
.model gate sw vt=3.29 vh=0 ron=1 roff=1e15
.ends

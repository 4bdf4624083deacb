* transmission_gate stand-in for the on-resistance method: 150 ohm from a to b, the other ports loaded by 1 Mohm
.subckt transmission_gate a b clk clkb vdd vss
rswitch a b 150
rclk clk vss 1meg
rclkb clkb vss 1meg
rvdd vdd vss 1meg
.ends

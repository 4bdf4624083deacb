* input_pair stand-in whose sides differ by 5 % in gm, so its currents differ at balance
.subckt input_pair ga gb da db s vss
ga da s ga s 2m
gb db s gb s 2.1m
rleak s vss 10meg
.ends

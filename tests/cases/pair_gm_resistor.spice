* input_pair stand-in for the gm method check: each side a 2 mS VCCS from gate-source onto its drain
.subckt input_pair ga gb da db s vss
ga da s ga s 2m
gb db s gb s 2m
rleak s vss 10meg
.ends

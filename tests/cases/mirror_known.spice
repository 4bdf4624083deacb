* cascode_mirror stand-in for the bench check: 14 times the sensed iin current onto out, 10k from out to 0.6 V
.subckt cascode_mirror iin out gc vss
vsense iin x1 dc 0.5
rreference x1 vss 10k
fcopy x2 vss vsense 14
vcascode out x2 dc 0.3
vnominal nominal vss dc 0.6
routput out nominal 10k
rgate gc vss 1meg
.ends

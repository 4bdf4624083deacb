* cascode_mirror_p stand-in for the bench check: 14 times the sensed iin current out of out, 10k from out to vdd - 0.6 V
.subckt cascode_mirror_p iin out gc vdd
vsense x1 iin dc 0.5
rreference vdd x1 10k
fcopy vdd x2 vsense 14
vcascode x2 out dc 0.3
vnominal nominal vdd dc -0.6
routput out nominal 10k
rgate gc vdd 1meg
.ends

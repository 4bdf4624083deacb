# limits file for the tests: the fast corner's vdd is text
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = "3.6 V"
temp = -40

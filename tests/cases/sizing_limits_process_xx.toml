# limits file for the tests: the slow corner has a process the kit does not have
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "xx"
vdd = 3.0
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = -40

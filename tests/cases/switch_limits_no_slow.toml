# limits file for the tests: the slow corner is missing
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = -40

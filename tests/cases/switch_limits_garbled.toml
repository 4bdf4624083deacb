# limits file for the tests: a corner with a damaged table
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3.3
temp = 27

corner = "ss_hot"
n = 9
cycles = 2600

[[event]]
cycle = 0
action = "calibrate"

[[event]]
cycle = 1400
action = "ratio"
value = 6

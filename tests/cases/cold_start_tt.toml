corner = "tt"
n = 8
cycles = 1500

[[event]]
cycle = 0
action = "calibrate"

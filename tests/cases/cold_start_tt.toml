corner = "tt"
n = 8
cycles = 1500

[[event]]
cycle = 0
action = "calibrate"
expect = { lock_within = 1600 }

[expect]
lock = true
lol = false
cal_fail = false

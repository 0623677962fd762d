corner = "ss_hot"
n = 9
cycles = 2600

[[event]]
cycle = 0
action = "calibrate"
expect = { lock_within = 1600 }

[[event]]
cycle = 1400
action = "ratio"
value = 6
expect = { lock_within = 800 }

[expect]
lock = true
lol = false
cal_fail = false

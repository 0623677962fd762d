corner = "ff_cold"
n = 8
cycles = 3200

[[event]]
cycle = 0
action = "calibrate"
expect = { lock_within = 1600 }

[[event]]
cycle = 1400
action = "scale"
factor = 0.97            # about what a 5% supply step does to the ring
expect = { lock_within = 800 }

[expect]
lock = true
lol = true
cal_fail = false

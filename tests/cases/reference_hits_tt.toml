corner = "tt"
n = 8
cycles = 3600

[[event]]
cycle = 0
action = "calibrate"
expect = { lock_within = 1600 }

[[event]]
cycle = 1400
action = "delay"
seconds = 40e-12
expect = { held = true }

[[event]]
cycle = 2000
action = "delay"
seconds = 312.5e-12      # one ring period at 3.2 GHz
expect = { lock_within = 800 }

[expect]
lock = true
lol = true
cal_fail = false

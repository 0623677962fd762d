corner = "tt"
n = 8
cycles = 10000

[[event]]
cycle = 0
action = "calibrate"
expect = { lock_within = 1600 }

[[event]]
cycle = 1400
action = "drift"
per_cycle = 0.99999359   # 5% down over 8000 cycles (20 us)
cycles = 8000
expect = { held = true }

[expect]
lock = true
lol = false
cal_fail = false

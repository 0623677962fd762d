corner = "tt"
n = 8
cycles = 10000

[[event]]
cycle = 0
action = "calibrate"

[[event]]
cycle = 1400
action = "drift"
per_cycle = 0.99999359   # 5% down over 8000 cycles (20 us)
cycles = 8000

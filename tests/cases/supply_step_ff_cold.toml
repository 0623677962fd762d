corner = "ff_cold"
n = 8
cycles = 3200

[[event]]
cycle = 0
action = "calibrate"

[[event]]
cycle = 1400
action = "scale"
factor = 0.97            # about what a 5% supply step does to the ring

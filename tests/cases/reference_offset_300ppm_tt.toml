corner = "tt"
n = 8
cycles = 4400

[[event]]
cycle = 0
action = "calibrate"
expect = { lock_within = 1600 }

[[event]]
cycle = 1400
action = "reference"
ppm = 300
cycles = 1500
expect = { held = true }

[expect]
lock = true
lol = false
cal_fail = false

# Written for tests/test_wire_table.py; the rows and figures are made up and match tests/cases/wire_single and tests/cases/wire_doubled.
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "fmax"
figure = "osc.fmax_ghz"
min = 3.6
unit = "GHz"
about = "Highest ring frequency (schematic, oscillator bench)"

[[spec]]
name = "fmin"
figure = "osc.fmin_ghz"
max = 2.4
unit = "GHz"
about = "Lowest ring frequency (schematic, oscillator bench)"

[[spec]]
name = "misalignment"
figure = "detector.misalignment_ps"
min = -6
max = 6
unit = "ps"
about = "Worst misalignment (schematic, detector bench)"

[[spec]]
name = "spur"
figure = "lock.spur_dbc"
max = -32
unit = "dBc"
about = "Reference spur (schematic, lock run)"

[[spec]]
name = "power"
figure = "lock.power_mw"
max = 6
unit = "mW"
corners = ["tt"]
reason = "power is specified at the typical corner"
about = "Analog power (schematic, lock run)"

[[spec]]
name = "jitter"
figure = "jitter.rj_ps"
max = 4
unit = "ps"
corners = ["ss_hot"]
reason = "random jitter is specified at the slow corner"
about = "Random jitter, estimated through the model"

[[spec]]
name = "jitter_stretch"
figure = "jitter.rj_ps"
max = 3
unit = "ps"
stretch = true
corners = ["ss_hot"]
reason = "random jitter is specified at the slow corner"
about = "Stretch: random jitter (model)"

[[goal]]
figure = "power_margin_mw"
value = "6 - spec.power"
min = 0

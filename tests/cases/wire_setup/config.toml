# Written for tests/test_wire_table.py.
include = "tests/cases/wire_setup/limits.toml"

[vars]
wireload = "circuits/wireload.sp"

[[spec]]
name = "held_cycles"
figure = "lock.held_cycles"
min = 16
unit = "cycles"
about = "Cycles held in lock (schematic)"

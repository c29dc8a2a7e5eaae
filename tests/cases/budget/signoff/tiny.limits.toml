# Limits of the tiny budget case
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "delay"
figure = "ramp.delay_ps"
cell = "sw"
max = 50

[[spec]]
name = "offset"
figure = "ramp.offset_mv"
cell = "sw"
max = 5
samples = 20

[[spec]]
name = "droop"
figure = "hold.droop_mv"
cell = "sw"
max = 2
corners = ["tt"]
reason = "droop is quoted at the typical corner"

[[spec]]
name = "code"
figure = "trim.code"
cell = "trim"
max = 7

[[fault]]
name = "slow_gate"
patch = "slow_gate.patch"
fails = "spec:delay"

[[fault]]
name = "leaky_hold"
patch = "leaky_hold.patch"
fails = "spec:droop"

[[fault]]
name = "trim_open"
patch = "trim_open.patch"
fails = "spec:code"

[[fault]]
name = "drain_short"
patch = "drain_short.patch"
fails = "lvs"

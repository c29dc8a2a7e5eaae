# chip.vdd left out
[chip]
name = "sg13g2"
kit = "ihp-sg13g2"
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"

[frontend]
paths = 4
duty = 0.25
f_lo = 1e9                    # Hz
bb_bandwidth = 50e6           # Hz, baseband -3 dB
source_impedance = 50         # ohm

[por]
trip_rise = [0.85, 1.10]      # V

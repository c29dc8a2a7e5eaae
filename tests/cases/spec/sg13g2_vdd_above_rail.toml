# vdd just above the 1.2 V rail of sg13_lv
[chip]
name = "sg13g2"
kit = "ihp-sg13g2"
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
vdd = 1.2000001               # V

[frontend]
paths = 4
duty = 0.25
f_lo = 1e9                    # Hz
bb_bandwidth = 50e6           # Hz, baseband -3 dB
source_impedance = 50         # ohm

[por]
trip_rise = [0.85, 1.10]      # V

# a chip of our own on SG13G2 at another LO, bandwidth and trip window
[chip]
name = "newsg"
kit = "ihp-sg13g2"
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
vdd = 1.2                     # V

[frontend]
paths = 4
duty = 0.25
f_lo = 1.5e9                    # Hz
bb_bandwidth = 60e6           # Hz, baseband -3 dB
source_impedance = 50         # ohm

[por]
trip_rise = [0.80, 1.00]      # V

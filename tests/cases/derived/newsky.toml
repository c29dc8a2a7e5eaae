# a chip of our own on SKY130 at another LO and bandwidth
[chip]
name = "newsky"
kit = "sky130A"
nmos = "nfet_01v8"
pmos = "pfet_01v8"
vdd = 1.8                     # V

[frontend]
paths = 4
duty = 0.25
f_lo = 400e6                  # Hz
bb_bandwidth = 30e6           # Hz, baseband -3 dB
source_impedance = 50         # ohm

[por]
trip_rise = [1.30, 1.70]      # V

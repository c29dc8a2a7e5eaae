* paths, extracted by Magic, with a capacitor value cut short
.subckt paths RF BB VSS
Cw0 BB__label1xt3 VSS 1.5e-15
Cw1 RF__label0xt1 BB__label1xt3 3e-
.ends paths

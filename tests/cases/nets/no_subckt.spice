* paths, extracted by Magic, cut before its subcircuit line
Cw0 BB__label1xt3 VSS 1.5e-15
Cw1 RF__label0xt1 BB__label1xt3 3e-15

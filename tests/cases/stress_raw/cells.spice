* Inner sits 0.25 V above DRN, so XM2 sees the largest VDS.
.subckt pair DRN GATE SRC
XM1 DRN GATE SRC 0 sg13_lv_nmos w=1u l=0.13u ng=1
VINNER Inner DRN DC 0.25
XM2 Inner GATE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.ends pair

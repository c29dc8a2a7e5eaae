* drive: one inverter in front of sw
.subckt drive IN OUT VDD VSS
xn OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
mp OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends drive

* clock: the LO driver of the bootsw testbenches, two kit inverters sized as we expect divider4's output stage (sg13g2)
.subckt lodrive IN OUT VDD VSS
xn1 mid IN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
xp1 mid IN VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
xn2 OUT mid VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6
xp2 OUT mid VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12
.ends lodrive

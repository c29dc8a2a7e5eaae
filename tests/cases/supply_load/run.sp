supply case: a kit inverter driving 1 pF at 500 MHz from a supply of its own, written as the edges testbench writes edges.dat
.lib cornerMOSlv.lib mos_tt
.param vbb=0.6

* supplies, clock, and the stage in front from its own supply
vdd vdd 0 1.2
vdrv vdrv 0 1.2
vclk clk 0 pulse(0 1.2 1n 15p 15p 485p 2n)
vck ck 0 pulse(0 1.2 1n 15p 15p 485p 2n)
xn1 mid clk 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xp1 mid clk vdrv vdrv sg13_lv_pmos w=10u l=0.13u ng=2

* BB at its level, read by the measurement
vbb bb 0 {vbb}

* measured stage and its load
xn2 g mid 0 0 sg13_lv_nmos w=24u l=0.13u ng=6
xp2 g mid vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12
cload g 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk ck g vdd#branch bb
tran 5p 32n 0 5p
wrdata edges.dat v(clk) v(ck) v(g) i(vdd) v(bb)
.endc
.end

* edges: 10-90 % rise and fall of M0's gate at VBB bias, of CLK, and the cell's supply current (bootsw, sky130)
.include sizing.spice
.include clock.spice
.param vdd=1.8
.param tper={1/flo}

* supplies of the cell and of the LO driver apart, so that i(vdd) is the cell's own
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vclk clki 0 pulse(0 {vdd} {0.5*tper} {tedge} {tedge} {0.25*tper-tedge} {tper})
xclk clki clk vdrv 0 lodrive

* RF source behind 50 ohm, lifted by the DC droop so that BB sits at VBB
vrf src 0 {vbb*(1+droop)}
rsrc src rf 50

* one path, BB loaded with C_BB and feeding VBBS
xdut rf bb bb clk vdd 0 bootsw
cbb bb 0 {cbb}
.ic v(bb)={vbb} v(xdut.a)={vbb} v(xdut.boost)={vbb}

* maximum step 10 ps, from halving at tt on the schematic: rise_ps 80.31 and 79.55, fall_ps 54.30 and 54.03 at 10 and 5 ps
.control
set wr_singlescale
set wr_vecnames
save clk xdut.ck xdut.g vdd#branch
tran 5p 32n 0 10p
wrdata edges.dat v(clk) v(xdut.ck) v(xdut.g) i(vdd)
rusage trantime traniter
.endc
.end

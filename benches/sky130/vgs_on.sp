* vgs_on: ON-state VGS and on-resistance of M0 over a VBB staircase of -200, 0 and +200 mV (bootsw, sky130)
.include sizing.spice
.include clock.spice
.param vdd=1.8
.param tper={1/flo}
.param tstep={20*tper}

* supply, and CLK through the kit inverters of the LO driver
vdd vdd 0 {vdd}
vclk clki 0 pulse(0 {vdd} {0.5*tper} {tedge} {tedge} {0.25*tper-tedge} {tper})
xclk clki clk vdd 0 lodrive

* RF source behind 50 ohm, lifted by the DC droop so that BB sits at VBB, VBB staircase
vrf src 0 pwl(0 {(vbb-0.2)*(1+droop)} {tstep} {(vbb-0.2)*(1+droop)} {tstep+20p} {vbb*(1+droop)} {2*tstep} {vbb*(1+droop)} {2*tstep+20p} {(vbb+0.2)*(1+droop)})
rsrc src rf 50

* one path, BB loaded with C_BB and feeding VBBS
xdut rf bb bb clk vdd 0 bootsw
cbb bb 0 {cbb}
.ic v(bb)={(vbb-0.2)} v(xdut.a)={(vbb-0.2)} v(xdut.boost)={(vbb-0.2)}

* maximum step 20 ps, from halving at tt on the schematic: dev_pct 2.283 % at 20 ps, 2.291 % at 10 ps
.control
set wr_singlescale
set wr_vecnames
save xdut.ck xdut.g src rf bb xdut.a xdut.boost
tran 10p 121n 0 20p
wrdata vgs_on.dat v(xdut.ck) v(xdut.g) v(src) v(rf) v(bb) v(xdut.a) v(xdut.boost)
rusage trantime traniter
.endc
.end

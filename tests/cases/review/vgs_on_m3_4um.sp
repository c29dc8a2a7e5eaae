* vgs_on_m3_4um: ON-state VGS, Ron and the charger over the VBB staircase on bootsw with M3 at 4 um (bootsw, sg13g2)
.include bootsw_m3_4um.spice
.include ../../../benches/sg13g2/sizing.spice
.include ../../../benches/sg13g2/clock.spice
.param vdd=1.2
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
xdut rf bb bb clk vdd 0 bootsw_m3_4um
cbb bb 0 {cbb}
.ic v(bb)={(vbb-0.2)} v(xdut.a)={(vbb-0.2)} v(xdut.boost)={(vbb-0.2)}

* signoff runs only a deck that instantiates a project cell, so an idle bootsw sits beside the copy
vidle idle 0 {vbb}
xnow idle idle idle 0 vdd 0 bootsw

.control
set wr_singlescale
set wr_vecnames
save xdut.ck xdut.g src rf bb xdut.a xdut.boost
tran 5p 60.5n 0 10p
wrdata vgs_on.dat v(xdut.ck) v(xdut.g) v(src) v(rf) v(bb) v(xdut.a) v(xdut.boost)
rusage trantime traniter
.endc
.end

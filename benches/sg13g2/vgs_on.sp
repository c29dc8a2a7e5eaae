* vgs_on: ON-state VGS of M0 over a VBB staircase of -200, 0 and +200 mV (bootsw, sg13g2)
* budget: 223 extracted devices x 25460 points x 42 us = 240 s of CPU per corner (227 to 241 s measured), signoff run at commit 6eb4486
.include sizing.spice
.param vdd=1.2
.param tper={1/flo}
.param tstep={40*tper}

* supply and LO
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {0.5*tper} {tedge} {tedge} {0.25*tper-tedge} {tper})

* RF source behind 50 ohm, lifted by the DC droop so that BB sits at VBB, VBB staircase
vrf src 0 pwl(0 {(vbb-0.2)*(1+droop)} {tstep} {(vbb-0.2)*(1+droop)} {tstep+20p} {vbb*(1+droop)} {2*tstep} {vbb*(1+droop)} {2*tstep+20p} {(vbb+0.2)*(1+droop)})
rsrc src rf 50

* one path, BB loaded with C_BB and feeding VBBS
xdut rf bb bb clk vdd 0 bootsw
cbb bb 0 {cbb}
.ic v(bb)={(vbb-0.2)} v(xdut.a)={(vbb-0.2)} v(xdut.boost)={(vbb-0.2)}

.control
set wr_singlescale
set wr_vecnames
save xdut.ck xdut.g rf bb
tran 5p 120n
wrdata vgs_on.dat v(xdut.ck) v(xdut.g) v(rf) v(bb)
rusage trantime traniter
.endc
.end

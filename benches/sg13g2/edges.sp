* edges: 10-90 % rise and fall of M0's gate at VBB bias (bootsw, sg13g2)
* budget: 223 extracted devices x 8488 points x 42 us = 80 s of CPU per corner (79 to 82 s measured), signoff run at commit 6eb4486
.include sizing.spice
.param vdd=1.2
.param tper={1/flo}

* supply and LO
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {0.5*tper} {tedge} {tedge} {0.25*tper-tedge} {tper})

* RF source behind 50 ohm, lifted by the DC droop so that BB sits at VBB at VBB
vrf src 0 {vbb*(1+droop)}
rsrc src rf 50

* one path, BB loaded with C_BB and feeding VBBS
xdut rf bb bb clk vdd 0 bootsw
cbb bb 0 {cbb}
.ic v(bb)={vbb} v(xdut.a)={vbb} v(xdut.boost)={vbb}

.control
set wr_singlescale
set wr_vecnames
save xdut.ck xdut.g
tran 5p 40n
wrdata edges.dat v(xdut.ck) v(xdut.g)
rusage trantime traniter
.endc
.end

* cbstep: C_B settling after a 100 mV VBB step, with RF following (bootsw, sg13g2)
* budget: 223 extracted devices x 14006 points x 42 us = 131 s of CPU per corner (125 to 138 s measured), signoff run at commit 6eb4486
.include sizing.spice
.param vdd=1.2
.param tper={1/flo}
.param tjump={20.8*tper}

* supply and LO
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {0.5*tper} {tedge} {tedge} {0.25*tper-tedge} {tper})

* VBB steps inside an off phase; RF follows behind 50 ohm
vbb bb 0 pwl(0 {vbb} {tjump} {vbb} {tjump+50p} {vbb+0.1})
vrf src 0 pwl(0 {vbb} {tjump} {vbb} {tjump+50p} {vbb+0.1})
rsrc src rf 50

* one path, BB at C_BB and VBBS
xdut rf bb bb clk vdd 0 bootsw
cbb bb 0 {cbb}
.ic v(xdut.a)={vbb} v(xdut.boost)={vbb}

.control
set wr_singlescale
set wr_vecnames
save xdut.ck xdut.boost bb
tran 5p 66n
wrdata cbstep.dat v(xdut.ck) v(xdut.boost) v(bb)
rusage trantime traniter
.endc
.end

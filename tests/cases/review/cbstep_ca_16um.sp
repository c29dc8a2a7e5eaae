* cbstep_ca_16um: C_B settling after a 100 mV VBB step on bootsw with C_A at 16 x 16 um (bootsw, sg13g2)
.include bootsw_ca_16um.spice
.include ../../../benches/sg13g2/sizing.spice
.include ../../../benches/sg13g2/clock.spice
.param vdd=1.2
.param tper={1/flo}
.param tjump={9*tper}

* supply, and CLK through the kit inverters of the LO driver
vdd vdd 0 {vdd}
vclk clki 0 pulse(0 {vdd} {0.5*tper} {tedge} {tedge} {0.25*tper-tedge} {tper})
xclk clki clk vdd 0 lodrive

* VBB steps inside an off phase; RF follows behind 50 ohm
vbb bb 0 pwl(0 {vbb} {tjump} {vbb} {tjump+50p} {vbb+0.1})
vrf src 0 pwl(0 {vbb} {tjump} {vbb} {tjump+50p} {vbb+0.1})
rsrc src rf 50

* one path, BB at C_BB and VBBS
xdut rf bb bb clk vdd 0 bootsw_ca_16um
cbb bb 0 {cbb}
.ic v(xdut.a)={vbb} v(xdut.boost)={vbb}

* signoff runs only a deck that instantiates a project cell, so an idle bootsw sits beside the copy
vidle idle 0 {vbb}
xnow idle idle idle 0 vdd 0 bootsw

.control
set wr_singlescale
set wr_vecnames
save xdut.ck xdut.boost bb xdut.a
tran 5p 21n 0 5p
wrdata cbstep.dat v(xdut.ck) v(xdut.boost) v(bb) v(xdut.a)
rusage trantime traniter
.endc
.end

* cbstep: C_B settling after a 100 mV VBB step, with RF following (bootsw, sky130)
.include sizing.spice
.include clock.spice
.param vdd=1.8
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
xdut rf bb bb clk vdd 0 bootsw
cbb bb 0 {cbb}
.ic v(xdut.a)={vbb} v(xdut.boost)={vbb}

.control
set wr_singlescale
set wr_vecnames
save xdut.ck xdut.boost bb xdut.a
* maximum step 10 ps, from halving at tt on the schematic of the record sized with the pump held for stress:
* err_pct 0.08659 % at 10 ps, 0.08608 % at 5 ps (0.6 %)
tran 5p 42n 0 10p
wrdata cbstep.dat v(xdut.ck) v(xdut.boost) v(bb) v(xdut.a)
rusage trantime traniter
.endc
.end

* half_cbstep: the cbstep testbench on one bootsw_half beside its twin, the two as one path of the frontend (bootsw_half, sg13g2)
.include ../../../../benches/sg13g2/sizing.spice
.include ../../../../benches/sg13g2/clock.spice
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
* two halves on one CLK and one BB, so that the LO driver and C_BB see a whole path; the figures are xdut's
xdut rf bb bb clk vdd 0 bootsw_half
xtwin rf bb bb clk vdd 0 bootsw_half
cbb bb 0 {cbb}
.ic v(xdut.a)={vbb} v(xdut.boost)={vbb} v(xtwin.a)={vbb} v(xtwin.boost)={vbb}

.control
set wr_singlescale
set wr_vecnames
save xdut.ck xdut.boost bb xdut.a
tran 5p 21n 0 5p
wrdata cbstep.dat v(xdut.ck) v(xdut.boost) v(bb) v(xdut.a)
rusage trantime traniter
.endc
.end

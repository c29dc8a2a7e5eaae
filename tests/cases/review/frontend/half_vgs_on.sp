* half_vgs_on: the vgs_on testbench on one bootsw_half beside its twin, the two as one path of the frontend (bootsw_half, sg13g2)
.include ../../../../benches/sg13g2/sizing.spice
.include ../../../../benches/sg13g2/clock.spice
.param vdd=1.2
.param tper={1/flo}
.param tstep={20*tper}

* supply, and CLK through the kit inverters of the LO driver
vdd vdd 0 {vdd}
vclk clki 0 pulse(0 {vdd} {0.5*tper} {tedge} {tedge} {0.25*tper-tedge} {tper})
xclk clki clk vdd 0 lodrive

* RF source behind 50 ohm, lifted so that BB sits at each level of the VBB staircase. A first pass measures how far
* BB ends each step from its level, and the second, which the post script reads, trims the lift by that much.
.param trim_lo=0 trim_mid=0 trim_hi=0
.csparam tper={tper}
.csparam tstep={tstep}
vlevel level 0 pwl(0 {vbb-0.2} {tstep} {vbb-0.2} {tstep+20p} {vbb} {2*tstep} {vbb} {2*tstep+20p} {vbb+0.2})
vrf src 0 pwl(0 {lifted(vbb-0.2)+trim_lo} {tstep} {lifted(vbb-0.2)+trim_lo} {tstep+20p} {lifted(vbb)+trim_mid}
+ {2*tstep} {lifted(vbb)+trim_mid} {2*tstep+20p} {lifted(vbb+0.2)+trim_hi})
rsrc src rf 50

* one path, BB loaded with C_BB and feeding VBBS
* two halves on one CLK and one BB, so that the LO driver and C_BB see a whole path; the figures are xdut's
xdut rf bb bb clk vdd 0 bootsw_half
xtwin rf bb bb clk vdd 0 bootsw_half
cbb bb 0 {cbb}
.ic v(bb)={(vbb-0.2)} v(xdut.a)={(vbb-0.2)} v(xdut.boost)={(vbb-0.2)} v(xtwin.a)={(vbb-0.2)} v(xtwin.boost)={(vbb-0.2)}

.control
set wr_singlescale
set wr_vecnames
save xdut.ck xdut.g src rf bb xdut.a xdut.boost level

* first pass, at twice the maximum step: BB's error over the last 8 cycles of each step
tran 5p 60.5n 0 20p
let error = v(level) - v(bb)
let late = tstep - 8*tper
meas tran trim_lo_v avg error from=$&late to=$&tstep
let late = 2*tstep - 8*tper
let end = 2*tstep
meas tran trim_mid_v avg error from=$&late to=$&end
let late = 3*tstep - 8*tper
let end = 3*tstep
meas tran trim_hi_v avg error from=$&late to=$&end
alterparam trim_lo = $&trim_lo_v
alterparam trim_mid = $&trim_mid_v
alterparam trim_hi = $&trim_hi_v
reset

* second pass
tran 5p 60.5n 0 10p
wrdata vgs_on.dat v(xdut.ck) v(xdut.g) v(src) v(rf) v(bb) v(xdut.a) v(xdut.boost)
rusage trantime traniter
.endc
.end

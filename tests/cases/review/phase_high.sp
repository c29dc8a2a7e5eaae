* phase_high: bootsw clocked after CLK was held high while BOOST, G and A leaked to VBB (bootsw, sg13g2)
.include ../../../benches/sg13g2/sizing.spice
.include ../../../benches/sg13g2/clock.spice
.param vdd=1.2
.param tper={1/flo}
.param thold={4*tper}

* supply, and CLK through the kit inverters of the LO driver, held high for the first four periods
vdd vdd 0 {vdd}
vclk clki 0 pulse({vdd} 0 {thold} {tedge} {tedge} {0.75*tper-tedge} {tper})
xclk clki clk vdd 0 lodrive

* RF source behind 50 ohm at the bias level
vrf src 0 {vbb*(1+droop)}
rsrc src rf 50

* one path with C_B discharged: BOOST, G and A at VBB while CK is high
xdut rf bb bb clk vdd 0 bootsw
cbb bb 0 {cbb}
.ic v(bb)={vbb} v(xdut.a)={vbb} v(xdut.boost)={vbb} v(xdut.g)={vbb}

.control
set filetype=binary
tran 5p 12n 0 10p
write stress.raw
let m3_vgd_max_v = vecmax(abs(v(xdut.a) - v(xdut.boost)))
let boost_min_v = vecmin(v(xdut.boost))
print m3_vgd_max_v boost_min_v
.endc
.end

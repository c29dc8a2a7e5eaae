* fe_bb_strap: the stress testbench's hold and VBB staircase with a BB strap between bootsw and C_BB, VBBS tied at the cell (bootsw, sg13g2)
.include ../../../benches/sg13g2/sizing.spice
.include ../../../benches/sg13g2/clock.spice
.param vdd=1.2
.param tper={1/flo}
.param thold={2*tper}
.param tstep={12*tper}
.param rbb=1m

* supply, and CLK through the kit inverters of the LO driver, held low for the first two periods
vdd vdd 0 {vdd}
vclk clki 0 pulse(0 {vdd} {thold+0.5*tper} {tedge} {tedge} {0.25*tper-tedge} {tper})
xclk clki clk vdd 0 lodrive

* RF source behind 50 ohm, lifted by the DC droop, VBB staircase of -200, 0 and +200 mV
vrf src 0 pwl(0 {(vbb-0.2)*(1+droop)} {thold+tstep} {(vbb-0.2)*(1+droop)} {thold+tstep+20p} {vbb*(1+droop)} {thold+2*tstep} {vbb*(1+droop)} {thold+2*tstep+20p} {(vbb+0.2)*(1+droop)})
rsrc src rf 50

* one path after a long reset; the strap runs from the cell's BB pin, where VBBS is tied, to C_BB
xdut rf bb bb clk vdd 0 bootsw
rbb bb bbc {rbb}
cbb bbc 0 {cbb}
.ic v(bb)={(vbb-0.2)} v(bbc)={(vbb-0.2)} v(xdut.a)={(vbb-0.2)} v(xdut.boost)={(vbb-0.2)}

.control
set filetype=binary
tran 5p 38n 0 10p
write stress.raw
let m3_vgs_max_v = vecmax(v(xdut.a) - v(bb))
let vbbs_swing_v = vecmax(v(bb) - v(bbc)) - vecmin(v(bb) - v(bbc))
print m3_vgs_max_v vbbs_swing_v
.endc
.end

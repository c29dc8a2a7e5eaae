* half_hold: the hold testbench on one bootsw_half beside its twin, the two as one path of the frontend (bootsw_half, sg13g2)
.include ../../../../benches/sg13g2/sizing.spice
.include ../../../../benches/sg13g2/clock.spice
.param vdd=1.2
.param tper={1/flo}
.param thold={2*tper}

* supply, and CLK through the kit inverters of the LO driver, high from the operating point on and clocked after two
* periods. With no initial conditions the run starts from the DC state of a CLK held high for good, in which C_B,
* BOOST and A have leaked to where the devices' leakage leaves them.
vdd vdd 0 {vdd}
vclk clki 0 pulse({vdd} 0 {thold} {tedge} {tedge} {0.75*tper-tedge} {tper})
xclk clki clk vdd 0 lodrive

* RF source behind 50 ohm, lifted so that BB sits at VBB
vrf src 0 {lifted(vbb)}
rsrc src rf 50

* one path, BB loaded with C_BB and feeding VBBS
* two halves on one CLK and one BB, so that the LO driver and C_BB see a whole path; the figures are xdut's
xdut rf bb bb clk vdd 0 bootsw_half
xtwin rf bb bb clk vdd 0 bootsw_half
cbb bb 0 {cbb}

.control
set filetype=binary
tran 5p 14n 0 10p
write stress.raw
rusage trantime traniter
.endc
.end

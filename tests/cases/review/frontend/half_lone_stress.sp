* half_lone_stress: the stress testbench on one bootsw_half alone with half of C_BB (bootsw_half, sg13g2)
.include ../../../../benches/sg13g2/sizing.spice
.include ../../../../benches/sg13g2/clock.spice
.param vdd=1.2
.param tper={1/flo}
.param thold={2*tper}
.param tstep={20*tper}
.param ttone={thold+3*tstep}
.param atone={sqrt(8*50*1m*pwr(10, tone_dbm/10))}

* The two tones start from zero and crest together 25 ns later, where BB has built up.
.param tpeak={ttone+25n}
.param fone={flo+30meg}
.param ftwo={flo+40meg}
.param tdone={tpeak-(floor(fone*25n-0.25)+0.25)/fone}
.param tdtwo={tpeak-(floor(ftwo*25n-0.25)+0.25)/ftwo}

* supply, and CLK through the kit inverters of the LO driver, held low for the first two periods
vdd vdd 0 {vdd}
vclk clki 0 pulse(0 {vdd} {thold+0.5*tper} {tedge} {tedge} {0.25*tper-tedge} {tper})
xclk clki clk vdd 0 lodrive

* RF source behind 50 ohm, lifted so that BB sits at VBB: VBB staircase, then the iip3 tones at f_LO + 30 and + 40 MHz with VBB at bias
vrf src t1 pwl(0 {lifted(vbb-0.2)} {thold+tstep} {lifted(vbb-0.2)} {thold+tstep+20p} {lifted(vbb)} {thold+2*tstep} {lifted(vbb)} {thold+2*tstep+20p} {lifted(vbb+0.2)} {ttone} {lifted(vbb+0.2)} {ttone+20p} {lifted(vbb)})
vtone1 t1 t2 sin(0 {atone} {fone} {tdone})
vtone2 t2 0 sin(0 {atone} {ftwo} {tdtwo})
rsrc src rf 50

* one path after a long reset: A leaked down to VBB, C_B charged to VBB
xdut rf bb bb clk vdd 0 bootsw_half
cbb bb 0 {cbb/2}
.ic v(bb)={(vbb-0.2)} v(xdut.a)={(vbb-0.2)} v(xdut.boost)={(vbb-0.2)}

.control
set filetype=binary
tran 5p 102n 0 10p
write stress.raw
rusage trantime traniter
.endc
.end

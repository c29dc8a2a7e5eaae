* ideal_clock: stress testbench with CLK straight from a 15 ps pulse, beside the present testbench's LO driver (bootsw, sg13g2)
.include ../../../benches/sg13g2/sizing.spice
.include ../../../benches/sg13g2/clock.spice
.param vdd=1.2
.param tper={1/flo}
.param thold={2*tper}
.param tstep={20*tper}
.param ttone={thold+3*tstep}
.param atone={sqrt(8*50*1m*pwr(10, tone_dbm/10))}

* the two tones crest together 25 ns after they start
.param tpeak={ttone+25n}
.param fone={flo+30meg}
.param ftwo={flo+40meg}
.param tdone={tpeak-(floor(fone*25n-0.25)+0.25)/fone}
.param tdtwo={tpeak-(floor(ftwo*25n-0.25)+0.25)/ftwo}

* supply, and CLK straight from the pulse source, held low for the first two periods
vdd vdd 0 {vdd}
vclk clki 0 pulse(0 {vdd} {thold+0.5*tper} {tedge} {tedge} {0.25*tper-tedge} {tper})
vdirect clk clki 0

* RF source behind 50 ohm: VBB staircase, then the iip3 tones, as in the stress testbench
vrf src t1 pwl(0 {(vbb-0.2)*(1+droop)} {thold+tstep} {(vbb-0.2)*(1+droop)} {thold+tstep+20p} {vbb*(1+droop)} {thold+2*tstep} {vbb*(1+droop)} {thold+2*tstep+20p} {(vbb+0.2)*(1+droop)} {ttone} {(vbb+0.2)*(1+droop)} {ttone+20p} {vbb*(1+droop)})
vtone1 t1 t2 sin(0 {atone} {fone} {tdone})
vtone2 t2 0 sin(0 {atone} {ftwo} {tdtwo})
rsrc src rf 50

* one path after a long reset: A leaked down to VBB, C_B charged to VBB
xdut rf bb bb clk vdd 0 bootsw
cbb bb 0 {cbb}

* the same cell beside it, on its own LO driver and a copy of the source
xclknow clki clknow vdd 0 lodrive
ernow srcnow 0 src 0 1
rsrcnow srcnow rfnow 50
xnow rfnow bbnow bbnow clknow vdd 0 bootsw
cbbnow bbnow 0 {cbb}

.ic v(bb)={(vbb-0.2)} v(xdut.a)={(vbb-0.2)} v(xdut.boost)={(vbb-0.2)}
+ v(bbnow)={(vbb-0.2)} v(xnow.a)={(vbb-0.2)} v(xnow.boost)={(vbb-0.2)}

.control
set filetype=binary
tran 5p 102n 0 10p
write stress.raw
let ckb_above_vdd_mv = 1000 * vecmax(v(xdut.ckb) - v(vdd))
let now_ckb_above_vdd_mv = 1000 * vecmax(v(xnow.ckb) - v(vdd))
let mi1n_vds_max_v = vecmax(v(xdut.ckb))
let now_mi1n_vds_max_v = vecmax(v(xnow.ckb))
print ckb_above_vdd_mv now_ckb_above_vdd_mv mi1n_vds_max_v now_mi1n_vds_max_v
.endc
.end

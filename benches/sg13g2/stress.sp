* stress: largest VGS, VGD and VDS of every MOS, from a long CLK-low hold through the VBB staircase and the iip3 two-tone drive (bootsw, sg13g2)
* budget: 223 extracted devices x 47066 points x 42 us = 440 s of CPU per corner (431 to 448 s measured), signoff run at commit 6eb4486
.include sizing.spice
.param vdd=1.2
.param tper={1/flo}
.param thold={2*tper}
.param tstep={40*tper}
.param ttone={thold+3*tstep}
.param atone={sqrt(8*50*1m*pwr(10, tone_dbm/10))}

* supply and LO, held low for the first two periods
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {thold+0.5*tper} {tedge} {tedge} {0.25*tper-tedge} {tper})

* RF source behind 50 ohm, lifted by the DC droop so that BB sits at VBB: VBB staircase, then the iip3 tones at f_LO + 30 and + 40 MHz with VBB at bias
vrf src t1 pwl(0 {(vbb-0.2)*(1+droop)} {thold+tstep} {(vbb-0.2)*(1+droop)} {thold+tstep+20p} {vbb*(1+droop)} {thold+2*tstep} {vbb*(1+droop)} {thold+2*tstep+20p} {(vbb+0.2)*(1+droop)} {ttone} {(vbb+0.2)*(1+droop)} {ttone+20p} {vbb*(1+droop)})
vtone1 t1 t2 sin(0 {atone} {flo+30meg} {ttone})
vtone2 t2 0 sin(0 {atone} {flo+40meg} {ttone})
rsrc src rf 50

* one path after a long reset: A leaked down to VBB, C_B charged to VBB
xdut rf bb bb clk vdd 0 bootsw
cbb bb 0 {cbb}
.ic v(bb)={(vbb-0.2)} v(xdut.a)={(vbb-0.2)} v(xdut.boost)={(vbb-0.2)}

.tran 5p {ttone+100n}

.control
* Every node is written, because the post script judges every device of the extracted netlist.
* The models' internal nodes (654 of 1134 vectors at tt) come along, since we found no save
* option that keeps the nets alone; the file is about 430 MB per corner and stays in build/.
set filetype=binary
run
write stress.raw
rusage trantime traniter
.endc
.end

* fe_stress: largest VGS, VGD and VDS of every MOS of the frontend through a cold start and then steady running, CK2X from a kit sg13g2_buf_16 and RSTN from a kit sg13g2_buf_4 (frontend, sg13g2)
.include sizing.spice
.param tck={0.5/flo}
.param tramp=10n
.param trelease={tramp+1n}

* 1 Gohm on every node, as in the divider testbench, for the nodes that nothing holds before the release
.option rshunt=1e9

* cold start: VDD ramps from 0 V in 10 ns and holds; RSTN stays low until 1 ns after the ramp
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* CK2X: a 2 GHz square wave with 30 ps edges at the supply's level, through a kit sg13g2_buf_16
vck ckunit 0 pulse(0 1 0 30p 30p {tck/2-30p} {tck})
bck ckin 0 v=v(ckunit)*v(vdd)
xck ck2x ckin vdd 0 sg13g2_buf_16

* RSTN through a kit sg13g2_buf_4
vrst rsin 0 pwl(0 0 {trelease} 0 {trelease+30p} {vdd})
xrst rstn rsin vdd 0 sg13g2_buf_4

* RF from 50 ohm at the level that puts the baseband nodes at VBB, where they start; trim code 8 (TRIM3 on VDD)
vrf src 0 {lifted(vbb)}
rsrc src rf 50
xdut rf bbi_p bbq_p bbi_n bbq_n ck2x rstn 0 0 0 vdd vdd 0 frontend
.ic v(bbi_p)={vbb} v(bbq_p)={vbb} v(bbi_n)={vbb} v(bbq_n)={vbb}

* the ramp, 1 ns of reset and 4 LO cycles of running. Halving the maximum step to 10 ps moved max_v from 1.2743 to
* 1.2763 V at tt and from 1.3478 to 1.3551 V at ff_cold, the same device each time (signoff sim of this deck on the
* frontend of commit 196a0fb, with each step)
.control
set filetype=binary
tran 5p 15n 0 20p
write stress.raw
rusage trantime traniter
.endc
.end

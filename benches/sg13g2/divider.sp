* divider: phases, reset and release of divider4 with each phase loaded by a first LO-buffer stage (sg13g2)
.include sizing.spice
.param vdd=1.2
.param tck={0.5/flo}

* run timing: VDD ramps from 0 under reset, RSTN is released at one of four phases of CK2X and asserted again
.param tramp=10n
.param slot=0
.param trel={12n + 5p + slot*tck/4}
.param tassert=27n

* A 1 Gohm shunt on every node: the R/C extraction joins pieces of the rails through resistors of up to
* 30 Gohm, and without it one release ran over 8 minutes. The shunt moved every figure by 0.02 % or less (signoff
* sim of this bench at tt on the C-only extraction of an earlier divider4, with and without it).
.option rshunt=1e9

* divider supply apart from the loads', so that i(vdd) is the divider's own
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vld vld 0 pwl(0 0 {tramp} {vdd})
* CK2X runs from the start and swings to the divider's own supply, as a clock buffer on VDD would give it
vck ckunit 0 pulse(0 1 0 {tedge} {tedge} {tck/2-tedge} {tck})
bck ck2x 0 v=v(ckunit)*v(vdd)
vrst rstn 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd} {tassert} {vdd} {tassert+tedge} 0)

xdut ck2x rstn p0 p1 p2 p3 vdd 0 divider4

* loads, MI1N and MI1P of bootsw in sizing/sg13g2.json
xl0n b0 p0 0 0 sg13_lv_nmos w=61.1u l=0.13u ng=13
xl0p b0 p0 vld vld sg13_lv_pmos w=165u l=0.13u ng=33
xl1n b1 p1 0 0 sg13_lv_nmos w=61.1u l=0.13u ng=13
xl1p b1 p1 vld vld sg13_lv_pmos w=165u l=0.13u ng=33
xl2n b2 p2 0 0 sg13_lv_nmos w=61.1u l=0.13u ng=13
xl2p b2 p2 vld vld sg13_lv_pmos w=165u l=0.13u ng=33
xl3n b3 p3 0 0 sg13_lv_nmos w=61.1u l=0.13u ng=13
xl3p b3 p3 vld vld sg13_lv_pmos w=165u l=0.13u ng=33

.control
set wr_singlescale
set wr_vecnames
save vdd rstn ck2x p0 p1 p2 p3 vdd#branch

* releases 0 to 3, a quarter of a CK2X period apart
* Maximum step 10 ps: at 5 ps the R/C-extracted divider at tt moved duty by 0.02 % or less, skew by 0.11 ps, edge
* by 1.2 ps (1.7 %), reset_high_v by 0.01 % and reset_hold_vdd_v by 0.13 % (signoff sim of this bench at tt on the
* divider of commit 7b96f7c, and its run deck again at 5 ps)
tran 5p 28.5n 0 10p
wrdata divider_0.dat v(vdd) v(rstn) v(ck2x) v(p0) v(p1) v(p2) v(p3) i(vdd)
alterparam slot=1
reset
tran 5p 28.5n 0 10p
wrdata divider_1.dat v(vdd) v(rstn) v(ck2x) v(p0) v(p1) v(p2) v(p3) i(vdd)
alterparam slot=2
reset
tran 5p 28.5n 0 10p
wrdata divider_2.dat v(vdd) v(rstn) v(ck2x) v(p0) v(p1) v(p2) v(p3) i(vdd)
alterparam slot=3
reset
tran 5p 28.5n 0 10p
wrdata divider_3.dat v(vdd) v(rstn) v(ck2x) v(p0) v(p1) v(p2) v(p3) i(vdd)
rusage trantime traniter
.endc
.end

* fe_bandwidth_lodrive: fe_bandwidth with the bootsw testbenches' 25 % phases from the LO driver in place of divider4 (sg13g2)
.include ../../../benches/sg13g2/sizing.spice
.include ../../../benches/sg13g2/clock.spice
.param vdd=1.2
.param tck={0.5/flo}
.param tone_in_dbm=-30
.param atone={sqrt(8*50*1m*pwr(10, tone_in_dbm/10))}

* wiring of the planned array: extra capacitance on RF, each BB strap, and each phase strap as a pi section
.param crf=1e-18
.param rbb=1m
.param rck=1m
.param cck=1e-18

* supply, and four ideal quarter-period phases through the LO driver, P0 first at 2 ns
vdd vdd 0 {vdd}
vph0 q0 0 pulse(0 {vdd} {4*tck} {tedge} {tedge} {tck/2-tedge} {2*tck})
vph1 q1 0 pulse(0 {vdd} {4.5*tck} {tedge} {tedge} {tck/2-tedge} {2*tck})
vph2 q2 0 pulse(0 {vdd} {5*tck} {tedge} {tedge} {tck/2-tedge} {2*tck})
vph3 q3 0 pulse(0 {vdd} {5.5*tck} {tedge} {tedge} {tck/2-tedge} {2*tck})
xdr0 q0 p0 vdd 0 lodrive
xdr1 q1 p1 vdd 0 lodrive
xdr2 q2 p2 vdd 0 lodrive
xdr3 q3 p3 vdd 0 lodrive

* RF source behind 50 ohm at the bias of the bootsw benches, four tones above the LO and four below
vup1 t0 0 sin(0 {atone} {flo+10meg})
vup2 t1 t0 sin(0 {atone} {flo+30meg})
vup3 t2 t1 sin(0 {atone} {flo+50meg})
vup4 t3 t2 sin(0 {atone} {flo+70meg})
vlo1 t4 t3 sin(0 {atone} {flo-20meg})
vlo2 t5 t4 sin(0 {atone} {flo-40meg})
vlo3 t6 t5 sin(0 {atone} {flo-60meg})
vlo4 t7 t6 sin(0 {atone} {flo-80meg})
vdc src t7 {vbb*(1+droop)}
rsrc src rf 50
crf rf 0 {crf}

* phase straps
cka0 p0 0 {cck/2}
rck0 p0 clk0 {rck}
ckb0 clk0 0 {cck/2}
cka1 p1 0 {cck/2}
rck1 p1 clk1 {rck}
ckb1 clk1 0 {cck/2}
cka2 p2 0 {cck/2}
rck2 p2 clk2 {rck}
ckb2 clk2 0 {cck/2}
cka3 p3 0 {cck/2}
rck3 p3 clk3 {rck}
ckb3 clk3 0 {cck/2}

* four paths, VBBS tied to BB at the cell, C_BB as two MIM units of 61.5 um behind the BB strap
xp0 rf b0 b0 clk0 vdd 0 bootsw
xp1 rf b1 b1 clk1 vdd 0 bootsw
xp2 rf b2 b2 clk2 vdd 0 bootsw
xp3 rf b3 b3 clk3 vdd 0 bootsw
rbb0 b0 bbi_p {rbb}
rbb1 b1 bbq_p {rbb}
rbb2 b2 bbi_n {rbb}
rbb3 b3 bbq_n {rbb}
xc0a bbi_p 0 cap_cmim w=61.5u l=61.5u
xc0b bbi_p 0 cap_cmim w=61.5u l=61.5u
xc1a bbq_p 0 cap_cmim w=61.5u l=61.5u
xc1b bbq_p 0 cap_cmim w=61.5u l=61.5u
xc2a bbi_n 0 cap_cmim w=61.5u l=61.5u
xc2b bbi_n 0 cap_cmim w=61.5u l=61.5u
xc3a bbq_n 0 cap_cmim w=61.5u l=61.5u
xc3b bbq_n 0 cap_cmim w=61.5u l=61.5u
.ic v(bbi_p)={vbb} v(bbq_p)={vbb} v(bbi_n)={vbb} v(bbq_n)={vbb} v(b0)={vbb} v(b1)={vbb} v(b2)={vbb} v(b3)={vbb}

* The FFT window opens at 40 ns, about seven BB time constants after the first phase at ss_hot, and holds
* 100 ns, so every tone and its image fall on whole bins of 10 MHz.
.control
set wr_singlescale
set wr_vecnames
save p0 p1 p2 p3 clk0 xp0.g bbi_p bbq_p bbi_n bbq_n
tran 5p 140n 0 10p
wrdata fe_bandwidth.dat v(p0) v(p1) v(p2) v(p3) v(clk0) v(xp0.g) v(bbi_p) v(bbq_p) v(bbi_n) v(bbq_n)
rusage trantime traniter
.endc
.end

* fe_branch_skew: four LO drivers on ideal quarter-period pulses, each driving its path's two bootsw_half through that phase's branch wiring (frontend, sg13g2)
.include ../../../../benches/sg13g2/sizing.spice
.param vdd=1.2
.param tck={0.5/flo}

* Wiring of each phase in the extracted frontend of commit c82a118 (fe_resistance.py on the netlist of fe_phases):
* track resistance of one branch from its length on 2 um Metal3/Metal4 at 44 mohm/um, and the phase net's
* capacitance to the rails and the other nets, less the 72 fF between P0 and P1, which is drawn between them.
* wiring scales it all.
.param wiring=1
.param rb0={wiring*20.1+1m} rb1={wiring*11.5+1m} rb2={wiring*7.9+1m} rb3={wiring*14.0+1m}
.param cw0={wiring*168f+1e-18} cw1={wiring*161f+1e-18} cw2={wiring*142f+1e-18} cw3={wiring*180f+1e-18}
.param c01={wiring*72f+1e-18}

.include ../../../../benches/sg13g2/clock.spice
.param tper={1/flo}

* supply, and each phase from the bootsw testbenches' LO driver on an ideal pulse a quarter period wide, so that
* the phases differ only by their branches
vdd vdd 0 {vdd}
vc0 c0 0 pulse(0 {vdd} {0.5*tper} {tedge} {tedge} {0.25*tper-tedge} {tper})
vc1 c1 0 pulse(0 {vdd} {0.75*tper} {tedge} {tedge} {0.25*tper-tedge} {tper})
vc2 c2 0 pulse(0 {vdd} {1.0*tper} {tedge} {tedge} {0.25*tper-tedge} {tper})
vc3 c3 0 pulse(0 {vdd} {1.25*tper} {tedge} {tedge} {0.25*tper-tedge} {tper})
xd0 c0 p0 vdd 0 lodrive
xd1 c1 p1 vdd 0 lodrive
xd2 c2 p2 vdd 0 lodrive
xd3 c3 p3 vdd 0 lodrive

* each phase: a third of its capacitance at the pin and a third at each branch's end
ca0 p0 0 {cw0/3}
rb0a p0 k0a {rb0}
rb0b p0 k0b {rb0}
cb0a k0a 0 {cw0/3}
cb0b k0b 0 {cw0/3}
ca1 p1 0 {cw1/3}
rb1a p1 k1a {rb1}
rb1b p1 k1b {rb1}
cb1a k1a 0 {cw1/3}
cb1b k1b 0 {cw1/3}
ca2 p2 0 {cw2/3}
rb2a p2 k2a {rb2}
rb2b p2 k2b {rb2}
cb2a k2a 0 {cw2/3}
cb2b k2b 0 {cw2/3}
ca3 p3 0 {cw3/3}
rb3a p3 k3a {rb3}
rb3b p3 k3b {rb3}
cb3a k3a 0 {cw3/3}
cb3b k3b 0 {cw3/3}
c01a p0 p1 {c01/2}
c01b k0a k1a {c01/4}
c01c k0b k1b {c01/4}

* RF source behind 50 ohm, and the eight halves, C_BB per node
vrf src 0 {lifted(vbb)}
rsrc src rf 50
xh0a rf b0 b0 k0a vdd 0 bootsw_half
xh0b rf b0 b0 k0b vdd 0 bootsw_half
xh1a rf b1 b1 k1a vdd 0 bootsw_half
xh1b rf b1 b1 k1b vdd 0 bootsw_half
xh2a rf b2 b2 k2a vdd 0 bootsw_half
xh2b rf b2 b2 k2b vdd 0 bootsw_half
xh3a rf b3 b3 k3a vdd 0 bootsw_half
xh3b rf b3 b3 k3b vdd 0 bootsw_half
cbb0 b0 0 {cbb}
cbb1 b1 0 {cbb}
cbb2 b2 0 {cbb}
cbb3 b3 0 {cbb}
.ic v(b0)={vbb} v(b1)={vbb} v(b2)={vbb} v(b3)={vbb}

.control
set wr_singlescale
set wr_vecnames
save p0 p1 p2 p3 k0a k0b k1a k1b k2a k2b k3a k3b xh0a.g xh0b.g xh1a.g xh1b.g xh2a.g xh2b.g xh3a.g xh3b.g b0 b1 b2 b3
tran 5p 14n 0 10p
wrdata fe_branch_skew.dat v(p0) v(p1) v(p2) v(p3) v(k0a) v(k0b) v(k1a) v(k1b) v(k2a) v(k2b) v(k3a) v(k3b) v(xh0a.g) v(xh0b.g) v(xh1a.g) v(xh1b.g) v(xh2a.g) v(xh2b.g) v(xh3a.g) v(xh3b.g) v(b0) v(b1) v(b2) v(b3)
rusage trantime traniter
.endc
.end

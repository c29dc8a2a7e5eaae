* half_supply_edges: the edges testbench on one bootsw_half beside its twin, each half fed through the frontend's added supply resistance (bootsw_half, sg13g2)
.include ../../../../benches/sg13g2/sizing.spice
.include ../../../../benches/sg13g2/clock.spice
.param vdd=1.2
.param tper={1/flo}

* supplies of the cell and of the LO driver apart, so that i(vdd) is the cell's own
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vclk clki 0 pulse(0 {vdd} {0.5*tper} {tedge} {tedge} {0.25*tper-tedge} {tper})
xclk clki clk vdrv 0 lodrive

* RF source behind 50 ohm, lifted so that BB sits at VBB. A first pass measures how far BB ends from VBB, and the
* second, which the post script reads, trims the lift by that much.
.param trim=0
.csparam tper={tper}
.csparam vbb={vbb}
vrf src 0 {lifted(vbb)+trim}
rsrc src rf 50

* one path, BB loaded with C_BB and feeding VBBS
* Each half's rails through the resistance that the frontend adds, lumped: from the VDD and VSS ports to the sources
* of the half's output inverter it is 9.3 to 10.2 and 5.2 to 7.7 ohm in the extracted frontend of commit c82a118,
* against 4.0 to 4.4 and 5.2 to 5.4 ohm from the half's own ports (fe_resistance.py). The worst half is taken,
* about 5.7 and 2.3 ohm; the rest of the array's current, shared in the straps, is left out.
.param rdd=5.7
.param rss=2.3
rdda vdd vdda {rdd}
rssa vssa 0 {rss}
rddb vdd vddb {rdd}
rssb vssb 0 {rss}
* two halves on one CLK and one BB, so that the LO driver and C_BB see a whole path; the figures are xdut's
xdut rf bb bb clk vdda vssa bootsw_half
xtwin rf bb bb clk vddb vssb bootsw_half
cbb bb 0 {cbb}
.ic v(bb)={vbb} v(xdut.a)={vbb} v(xdut.boost)={vbb} v(xtwin.a)={vbb} v(xtwin.boost)={vbb}

.control
set wr_singlescale
set wr_vecnames
save clk xdut.ck xdut.g vdd#branch bb

* first pass, at twice the maximum step: BB's error over the last 8 cycles
tran 5p 16n 0 20p
let late = 16n - 8*tper
meas tran bb_first_v avg v(bb) from=$&late to=16n
let error = vbb - bb_first_v
alterparam trim = $&error
reset

* second pass
tran 5p 16n 0 10p
wrdata edges.dat v(clk) v(xdut.ck) v(xdut.g) i(vdd) v(bb)
rusage trantime traniter
.endc
.end

* fe_phases: phases, gate edges and local supplies of the eight halves of the R/C-extracted frontend (frontend, sg13g2)
.include ../../../../benches/sg13g2/sizing.spice
.param vdd=1.2
.param tck={0.5/flo}
* the RF source's level, trimmed by a first pass so that the four baseband nodes sit at VBB on average
.param trim=0
.csparam vbb={vbb}

* 1 Gohm on every node, as in the divider testbench, for the rails' high-ohmic pieces
.option rshunt=1e9

* supply at the VDD port, CK2X swinging to VDD, reset released after 1 ns, trim at code 8
vdd vdd 0 {vdd}
vck ckunit 0 pulse(0 1 0 {tedge} {tedge} {tck/2-tedge} {tck})
bck ck2x 0 v=v(ckunit)*v(vdd)
vrst rstn 0 pwl(0 0 1n 0 {1n+tedge} {vdd})
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}

* RF source behind 50 ohm
vrf src 0 {lifted(vbb)+trim}
rsrc src rf 50

xdut rf bbi_p bbq_p bbi_n bbq_n ck2x rstn trim0 trim1 trim2 trim3 vdd 0 frontend
.ic v(bbi_p)={vbb} v(bbq_p)={vbb} v(bbi_n)={vbb} v(bbq_n)={vbb}

* fe_phases.py runs this deck with the extracted netlist, and adds the saves and a second wrdata of each half's
* inner nets, which it finds by their connections in that netlist.
.control
set wr_singlescale
set wr_vecnames
save rf bbi_p bbq_p bbi_n bbq_n vdd#branch

* first pass at twice the maximum step: the baseband nodes' mean over the last 4 periods
tran 10p 12n 0 20p
meas tran bbi_first_v avg v(bbi_p) from=8n to=12n
meas tran bbq_first_v avg v(bbq_p) from=8n to=12n
meas tran bbin_first_v avg v(bbi_n) from=8n to=12n
meas tran bbqn_first_v avg v(bbq_n) from=8n to=12n
let error = vbb - (bbi_first_v + bbq_first_v + bbin_first_v + bbqn_first_v) / 4
alterparam trim = $&error
reset

* second pass, read over its last 8 periods
tran 5p 18n 0 10p
wrdata fe_phases.dat v(rf) v(bbi_p) v(bbq_p) v(bbi_n) v(bbq_n) i(vdd)
rusage trantime traniter
.endc
.end

* nodes: capacitance of the RF node, every M0 off, and of the baseband nodes at trim codes 0 and 15 (frontend, sg13g2)
.include sizing.spice
.param vdd=1.2
.param fprobe=10meg
.csparam fprobe={fprobe}
.csparam supply={vdd}

* A 10 Mohm shunt on every node, and source stepping in place of gmin stepping for each operating point: with
* RSTN low and CK2X stopped, divider4's divide-by-2 has no reset and its latch nodes sit still. On the
* R/C-extracted frontend at ff_cold gmin stepping failed at each of the nine analyses and the run passed 10
* minutes, and with a 1 Gohm shunt source stepping failed too and each analysis fell back to a transient
* operating point (15 minutes passed). With 10 Mohm and source stepping the corners took 53 s at tt, 86 s at
* ss_hot and 84 s at ff_cold, and c_rf_ff and trim_range_ff stayed as with 1 Gohm at the printed digits (each
* corner's run deck of the signoff run of commit d2653d5 rerun with ngspice). The shunt pulls each half's BOOST
* and A, which nothing holds while the LO stands, towards 0 V; at 10 MHz it lies far above every node's reactance.
.option rshunt=1e7 noopiter gminsteps=0

* RSTN and CK2X low hold every phase low, so every M0 is off
vdd vdd 0 {vdd}
vck ck2x 0 0
vrst rstn 0 0
vtrim trim 0 0

* RF and the four baseband nodes on ideal sources at VBB, each its own AC probe
vrf rf 0 dc {vbb} ac 0
vbip bbi_p 0 dc {vbb} ac 0
vbqp bbq_p 0 dc {vbb} ac 0
vbin bbi_n 0 dc {vbb} ac 0
vbqn bbq_n 0 dc {vbb} ac 0

xdut rf bbi_p bbq_p bbi_n bbq_n ck2x rstn trim trim trim trim vdd 0 frontend

* One node is driven in each run and the others sit at AC ground, so each figure is the node's whole load, its
* coupling to the other nodes included. Driving the four baseband nodes at once would drop their couplings to one
* another, up to 43 fF a pair on the R/C extraction.
.control
let farads = 1e15 / (2 * pi * fprobe)

* RF
alter vrf acmag = 1
ac lin 1 $&fprobe $&fprobe
let c = -imag(i(vrf)) * farads
set c_rf_ff = $&c
alter vrf acmag = 0

* every TRIM at 0
alter vbip acmag = 1
ac lin 1 $&fprobe $&fprobe
let c = -imag(i(vbip)) * farads
set c_bbi_p_ff = $&c
alter vbip acmag = 0
alter vbqp acmag = 1
ac lin 1 $&fprobe $&fprobe
let c = -imag(i(vbqp)) * farads
set c_bbq_p_ff = $&c
alter vbqp acmag = 0
alter vbin acmag = 1
ac lin 1 $&fprobe $&fprobe
let c = -imag(i(vbin)) * farads
set c_bbi_n_ff = $&c
alter vbin acmag = 0
alter vbqn acmag = 1
ac lin 1 $&fprobe $&fprobe
let c = -imag(i(vbqn)) * farads
set c_bbq_n_ff = $&c
alter vbqn acmag = 0

* every TRIM at VDD, code 15
alter vtrim dc = $&supply
alter vbip acmag = 1
ac lin 1 $&fprobe $&fprobe
let c = -imag(i(vbip)) * farads
set c_bbi_p_full_ff = $&c
alter vbip acmag = 0
alter vbqp acmag = 1
ac lin 1 $&fprobe $&fprobe
let c = -imag(i(vbqp)) * farads
set c_bbq_p_full_ff = $&c
alter vbqp acmag = 0
alter vbin acmag = 1
ac lin 1 $&fprobe $&fprobe
let c = -imag(i(vbin)) * farads
set c_bbi_n_full_ff = $&c
alter vbin acmag = 0
alter vbqn acmag = 1
ac lin 1 $&fprobe $&fprobe
let c = -imag(i(vbqn)) * farads
set c_bbq_n_full_ff = $&c

* trim range, the mean over the four nodes
let rise_p = ($c_bbi_p_full_ff) - ($c_bbi_p_ff) + ($c_bbq_p_full_ff) - ($c_bbq_p_ff)
let rise_n = ($c_bbi_n_full_ff) - ($c_bbi_n_ff) + ($c_bbq_n_full_ff) - ($c_bbq_n_ff)
let trim_range_ff = (rise_p + rise_n) / 4

echo c_rf_ff = $c_rf_ff
echo c_bbi_p_ff = $c_bbi_p_ff
echo c_bbq_p_ff = $c_bbq_p_ff
echo c_bbi_n_ff = $c_bbi_n_ff
echo c_bbq_n_ff = $c_bbq_n_ff
echo c_bbi_p_full_ff = $c_bbi_p_full_ff
echo c_bbq_p_full_ff = $c_bbq_p_full_ff
echo c_bbi_n_full_ff = $c_bbi_n_full_ff
echo c_bbq_n_full_ff = $c_bbq_n_full_ff
echo trim_range_ff = $&trim_range_ff
.endc
.end

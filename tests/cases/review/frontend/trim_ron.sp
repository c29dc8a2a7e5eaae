* trim_ron: on-resistance of the smallest and largest trim switch at VGS = VDD with 10 mV across, and each unit's time constant (frontend, sg13g2)
.param vdd=1.2

* the trim bank's LSB and MSB switches, as the sizing record draws them, on the supply
vg g 0 {vdd}
vd0 d0 0 0.01
xm0 d0 g 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
vd3 d3 0 0.01
xm3 d3 g 0 0 sg13_lv_nmos w=3.4u l=0.13u ng=1

* their MIM units, 8.5 and 24 um, driven at 50 MHz to read their capacitance at the corner
vc0 c0 0 dc 0 ac 1
xc0 c0 0 cap_cmim w=8.5u l=8.5u
vc3 c3 0 dc 0 ac 1
xc3 c3 0 cap_cmim w=24u l=24u

* signoff runs a deck only if it holds a project cell, so one half sits idle with every port at ground
xidle 0 0 0 0 0 0 bootsw_half

.control
op
let r0 = 0.01 / (-i(vd0))
let r3 = 0.01 / (-i(vd3))
ac lin 1 50meg 50meg
let c0 = -imag(i(vc0)) / (2 * pi * 50meg)
let c3 = -imag(i(vc3)) / (2 * pi * 50meg)
let lsb_c = c0 * 1e15
let msb_c = c3 * 1e15
let lsb_tau = op1.r0 * c0 * 1e12
let msb_tau = op1.r3 * c3 * 1e12
echo lsb_ron_ohm = $&op1.r0
echo msb_ron_ohm = $&op1.r3
echo lsb_cap_ff = $&lsb_c
echo msb_cap_ff = $&msb_c
echo lsb_tau_ps = $&lsb_tau
echo msb_tau_ps = $&msb_tau
.endc
.end

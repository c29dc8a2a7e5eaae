* ramp: delay and offset of sw, driven through a testbench inverter
.include drive.spice
.include ../../cells/tiny/sw.spice
.param vdd=1.2

vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 100p 20p 20p 400p 1n)
xdrive in g vdd 0 drive
xbuf g gb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdut a b g 0 sw
cb b 0 1p

.control
* tran 1p 9n 0 1p
tran 1p 2n 0 10p
tran 10p 1u 100n 1n uic
.endc
.end

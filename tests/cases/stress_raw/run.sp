stress raw case: two sg13_lv_nmos in xdut, worst pair XM2 vds 1.30 V at 2 ns
.lib cornerMOSlv.lib mos_tt
.include cells.spice

Vdrive drive 0 PWL(0 0.3 1n 0.3 2n 1.05 3n 0.3 4n 0.3)
Vgate gate 0 PULSE(0 1.0 0.5n 20p 20p 2n 4n)
Vsrc src 0 DC 0.1
xdut drive gate src pair

.control
set num_threads=1
set rndseed=1
set filetype=binary
tran 5p 4n
write stress.raw
.endc
.end

ron case: one sg13_lv_nmos of 250 um switched like M0 in the vgs_on testbench, gate held 0.95 V above BB while CK is high
.lib cornerMOSlv.lib mos_tt
.param vgs=0.95
.param vbb=0.6

* ideal clock and the VBB staircase behind 50 ohm, its levels set so that BB sits at 0.4, 0.6 and 0.8 V
vck ck 0 pulse(0 1.2 0.5n 15p 15p 235p 1n)
vsrc src 0 pwl(0 0.694 20n 0.694 20.02n 1.045 40n 1.045 40.02n 1.401)
rsrc src rf 50

* the switch, its gate, the BB capacitor and a load that draws current through the switch
xm0 rf g bb 0 sg13_lv_nmos w=250u l=0.13u ng=50
eg g 0 vol='v(bb) + vgs*v(ck)/1.2'
cbb bb 0 16p
rload bb 0 300
.ic v(bb)=0.4

* stand-ins for the charger: A pumped by a pulse that falls before CK rises, C_B 5 mV short of BB
vcka cka 0 pulse(1 0 0.45n 10p 10p 345p 1n)
ea a 0 vol='v(bb) + 0.7*v(cka)'
eb boost 0 vol='v(bb) - 0.005 + v(ck)'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 60n 0 5p
wrdata vgs_on.dat v(ck) v(g) v(src) v(rf) v(bb) v(a) v(boost)
.endc
.end

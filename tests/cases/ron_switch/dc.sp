ron case: the same sg13_lv_nmos at DC, gate 0.95 V above the source, source at the BB level of the transient
.lib cornerMOSlv.lib mos_tt
.include level.spice

xm0 d g s 0 sg13_lv_nmos w=250u l=0.13u ng=50
vs s 0 {vsb}
vg g s 0.95
vd d s 5m

.control
set num_threads=1
op
print 5m/(-i(vd))
.endc
.end

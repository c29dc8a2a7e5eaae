* no_tmax: a tran line without its maximum step
xdut a b g 0 sw
.control
tran 5p 16n 0
.endc
.end

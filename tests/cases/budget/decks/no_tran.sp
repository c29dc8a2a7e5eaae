* no_tran: an operating point only
xdut a b g 0 sw
.control
op
.endc
.end

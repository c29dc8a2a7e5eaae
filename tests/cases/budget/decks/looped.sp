* looped: a tran line repeated by the control block
xdut a b g 0 sw
.control
repeat 4
tran 5p 16n 0 10p
end
.endc
.end

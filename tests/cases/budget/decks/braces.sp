* braces: a stop time written as an expression
.param tstop=16n
xdut a b g 0 sw
.control
tran 5p {tstop} 0 10p
.endc
.end

* hold: droop of sw's output over one hold window
.include $SIGNOFF_NETLIST
vdd vdd 0 1.2
xdut a b vdd 0 sw
cb b 0 1p
.tran 5p 4n
+ 0 20p
.end

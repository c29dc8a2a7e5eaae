* clock: the LO driver of the bootsw testbenches, two kit inverters sized as we expect divider4's output stage (sky130)
* The output stage (38/11 um, p/n) drives CLK's 257 um of gate (MI1N/MI1P and MA1N/MA1P) at a taper of about 5.
* That gives CLK 10-90 % edges of 5.2 to 5.4 % of the 2 ns period at tt, the share that the SG13G2 driver gives at 1 GHz.
.subckt lodrive IN OUT VDD VSS
xn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
xp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2
xn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=2
xp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=0.15 nf=8
.ends lodrive

* Gate area test: a width that is no plain number
.subckt top VDD VSS
XN1 A A VSS VSS sky130_fd_pr__nfet_01v8 W={2*wunit} L=1 nf=2
.ends top

* Gate area test: a subcircuit with no .ends
.subckt top VDD VSS
XN1 A A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2

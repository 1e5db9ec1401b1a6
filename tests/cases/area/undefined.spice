* Gate area test: an instance of a cell that no file defines
.subckt top VDD VSS
XN1 A A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2
xmissing A VDD VSS nowhere
.ends top

* 1.8 V to 5 V level shifter, one bit
.subckt level_up IN VDD VDDH VSS OUT OUTB

* core inverter for the other side
XIP INB IN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN INB IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs, gate drive only 1.8 V on a 5 V device, so wide against the long latch pfets
XNO OUTB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNB OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cross-coupled latch, no static current
* The OUTB side is twice as strong, so the latch favours OUT low as VDDH comes up.
XPB OUTB OUT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPO OUT OUTB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-up with the core supply absent
* With VDD at 0 both pull-downs are off, and the pfet gates that the enable's OUT drives pull it
* up with VDDH before the latch has any gain. About 150 fF of gate ties OUTB to VDDH and OUT to
* VSS, against at most 25 fF of load, so OUTB leads and OUT stays low (at most 0.25 V over the
* corners with the cell extracted, 0.17 V on this schematic).
* The keeper then holds OUT low, since nothing else does while IN and INB are both low. It is as
* weak as XPO and turns off as OUTB falls.
XCH VDDH OUTB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCL VSS OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XKO OUT OUTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends level_up

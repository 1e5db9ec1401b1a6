* Beta-multiplier reference
.subckt beta_reference VDD VSS IREF IVCM EN

* core, K = 8 from repeated units of W=80 L=2 nf=4
* Weak to moderate inversion, so that I follows n UT ln(8) / R. Each branch carries 10 uA.
* sizing tables at tt: gm/ID 21.8 for MN1 and 24.2 for each MN2 unit
XMN1 N1A N1 VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=2 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMN2A N2A N1 NR VSS sky130_fd_pr__nfet_01v8 W=80 L=2 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMN2B N2A N1 NR VSS sky130_fd_pr__nfet_01v8 W=80 L=2 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMN2C N2A N1 NR VSS sky130_fd_pr__nfet_01v8 W=80 L=2 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMN2D N2A N1 NR VSS sky130_fd_pr__nfet_01v8 W=80 L=2 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMN2E N2A N1 NR VSS sky130_fd_pr__nfet_01v8 W=80 L=2 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMN2F N2A N1 NR VSS sky130_fd_pr__nfet_01v8 W=80 L=2 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMN2G N2A N1 NR VSS sky130_fd_pr__nfet_01v8 W=80 L=2 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMN2H N2A N1 NR VSS sky130_fd_pr__nfet_01v8 W=80 L=2 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
* 21 squares, about 7.2 k
XR NR VSS VSS sky130_fd_pr__res_high_po W=1.41 L=30

* core cascodes
* Without them the nfet_01v8 output conductance moves the outputs by 3.3% over the core
* supply range at tt (0.4% with them), so both core devices are cascoded from VB.
XMNC1 N1 VB N1A VSS sky130_fd_pr__nfet_01v8 W=80 L=1 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMNC2 P VB N2A VSS sky130_fd_pr__nfet_01v8 W=80 L=1 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16

* pmos mirror, unit W=80 L=4 nf=8 at 5 uA
* sizing tables at tt: gm/ID 15.4, V_SDsat 0.09 V, g_ds/I_D 0.007 per V
XMP1A P P VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=4 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMP1B P P VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=4 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMP2A N1 P VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=4 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMP2B N1 P VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=4 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32

* cascode bias
XMPB VB P VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=4 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
* strong inversion, puts VB 0.43 V above N1 at tt (0.35 V at ss_cold)
XMNB VB VB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, four units for I_REF and one for IVCM
* IVCM keeps 0.51 V across its device against a V_SDsat of 0.07 V at ss_cold
XMPOA IREF P VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=4 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPOB IREF P VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=4 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPOC IREF P VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=4 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPOD IREF P VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=4 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPV IVCM P VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=4 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32

* start-up
* XSP sources 0.54 uA at tt. XSN copies the core current, so SU falls well below N1 once the
* loop runs and XSI turns off. XSI pulls P itself to VSS rather than into N1, because the
* core cascodes are off in the zero state (VB comes from the mirror) and N1 alone cannot
* restart the loop.
XSP SU VSS SUS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN SU N1 VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSI P SU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable
* EN low opens XSP's supply and holds SU and N1 at VSS and P at VDD. Holding SU alone would
* leave a running loop running, and P held up alone would fight XSI. When EN rises, ENB falls at
* the inverter's threshold, before EN is high enough to turn XCP off, so XSP already feeds SU as
* the loop is let go and the start-up branch restarts it.
* inverter, L=0.5 so that it leaks under 1 pA at 125 C
XENIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series switch, drops about 5 mV at XSP's 0.5 uA, so start-up keeps its current at ss_cold
XSS SUS ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SU clamp, small, since it only sinks leakage once XSS is open
XCSU SU ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* P pull-up, sources more than the 10 uA that MNC2 draws from P while the loop collapses
XCP P EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* N1 pull-down, about 12 pF of gate within 1 us
* VB has no clamp. With P at VDD, MPB is off and MNB's diode takes VB down, and N1 at VSS already
* stops MN2. A clamp on VB left the macro's operating point without a solution at sf_cold, its
* transient fallback included (Design failures, Operating points with set B).
XCN1 N1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, estimated
* P spans the eleven mirror units, IREF and IVCM run to the master array and the VCM stack
CWP P VSS 30f
CWIREF IREF VSS 20f
CWIVCM IVCM VSS 20f

.ends beta_reference

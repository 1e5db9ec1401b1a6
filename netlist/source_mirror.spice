* Source mirror array: the source-domain reference and every source's mirror device
.subckt source_mirror VGP XP XS1 XS2 XS3 XS4 VDDH

* unit W=80 L=10 at 5 uA, written as four nf=1 fingers of 20 um because the array extracts
* finger by finger, and the transfer copies in cross_domain use the same fingers
* sizing tables: gm/ID 10.0 (tt) and 11.2 (ss), V_SDsat 0.17 V, so it stays saturated at 0.3 V
* L=10 for matching: sigma 0.24% for one 20 uA device of four units at ss

* source-domain reference MPR, four units, drain XP held 0.3 V below VDDH by its cascode in cross_domain
XMPR1A XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR1B XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR1C XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR1D XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR2A XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR2B XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR2C XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR2D XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR3A XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR3B XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR3C XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR3D XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR4A XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR4B XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR4C XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR4D XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29

* M1p of source 1, four units, drain XS1 held at XP by its branch's OTA
XSR1_1A XS1 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR1_1B XS1 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR1_1C XS1 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR1_1D XS1 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR1_2A XS1 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR1_2B XS1 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR1_2C XS1 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR1_2D XS1 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR1_3A XS1 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR1_3B XS1 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR1_3C XS1 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR1_3D XS1 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR1_4A XS1 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR1_4B XS1 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR1_4C XS1 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR1_4D XS1 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29

* M1p of source 2, four units, drain XS2 held at XP by its branch's OTA
XSR2_1A XS2 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR2_1B XS2 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR2_1C XS2 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR2_1D XS2 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR2_2A XS2 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR2_2B XS2 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR2_2C XS2 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR2_2D XS2 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR2_3A XS2 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR2_3B XS2 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR2_3C XS2 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR2_3D XS2 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR2_4A XS2 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR2_4B XS2 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR2_4C XS2 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR2_4D XS2 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29

* M1p of source 3, four units, drain XS3 held at XP by its branch's OTA
XSR3_1A XS3 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR3_1B XS3 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR3_1C XS3 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR3_1D XS3 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR3_2A XS3 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR3_2B XS3 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR3_2C XS3 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR3_2D XS3 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR3_3A XS3 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR3_3B XS3 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR3_3C XS3 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR3_3D XS3 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR3_4A XS3 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR3_4B XS3 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR3_4C XS3 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR3_4D XS3 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29

* M1p of source 4, four units, drain XS4 held at XP by its branch's OTA
XSR4_1A XS4 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR4_1B XS4 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR4_1C XS4 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR4_1D XS4 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR4_2A XS4 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR4_2B XS4 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR4_2C XS4 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR4_2D XS4 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR4_3A XS4 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR4_3B XS4 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR4_3C XS4 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR4_3D XS4 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR4_4A XS4 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR4_4B XS4 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR4_4C XS4 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XSR4_4D XS4 VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29

* end dummies, one at each end of every row, held off
XDUM1 VDDH VDDH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
XDUM2 VDDH VDDH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
XDUM3 VDDH VDDH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
XDUM4 VDDH VDDH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
XDUM5 VDDH VDDH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
XDUM6 VDDH VDDH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
XDUM7 VDDH VDDH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
XDUM8 VDDH VDDH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=5.8 pd=20.29 ps=40.58

.ends source_mirror

* filkor_dickson: six-stage pMOS Dickson pump, comparison only

* Diode-connected transfer pMOS with its well on the higher node.
.subckt filkor_dickson_stage LO HI
* 100 um, so the drop across each diode stays close to its threshold
XM1 HI HI LO well sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XMW1 well HI LO well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW2 well LO HI well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends filkor_dickson_stage

* Final stages of a plate driver, as in the L-type pump, so both pumps see the same edges.
.subckt filkor_dickson_driver IN OUT VDD VSS
XMP1 mid IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=140 l=0.5 ad=40.6 as=40.6 pd=280.58 ps=280.58
XMN1 mid IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2 OUT mid VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=660 l=0.5 ad=191.4 as=191.4 pd=1320.58 ps=1320.58
XMN2 OUT mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=175 l=0.5 ad=50.75 as=50.75 pd=350.58 ps=350.58
.ends filkor_dickson_driver

.subckt filkor_dickson VDD VSS DRIVE1 DRIVE2 DRIVE3 DRIVE4 DRIVE5 DRIVE6 OUT

XSIN VDD n1 filkor_dickson_stage
XS1 n1 n2 filkor_dickson_stage
XS2 n2 n3 filkor_dickson_stage
XS3 n3 n4 filkor_dickson_stage
XS4 n4 n5 filkor_dickson_stage
XS5 n5 n6 filkor_dickson_stage
XSOUT n6 OUT filkor_dickson_stage

* plate drivers, three on node 1's 60 pF
XD1A DRIVE1 P1 VDD VSS filkor_dickson_driver
XD1B DRIVE1 P1 VDD VSS filkor_dickson_driver
XD1C DRIVE1 P1 VDD VSS filkor_dickson_driver
XD2 DRIVE2 P2 VDD VSS filkor_dickson_driver
XD3 DRIVE3 P3 VDD VSS filkor_dickson_driver
XD4 DRIVE4 P4 VDD VSS filkor_dickson_driver
XD5 DRIVE5 P5 VDD VSS filkor_dickson_driver
XD6 DRIVE6 P6 VDD VSS filkor_dickson_driver

* coupling capacitors, 60 pF on node 1 and 20 pF on nodes 2 and 3
XC1 n1 P1 sky130_fd_pr__cap_mim_m3_1 w=173.24 l=173.24
XC2 n2 P2 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC3 n3 P3 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* two 40 pF in series from node 4 on
XC4A n4 m4 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XC4B m4 P4 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XC5A n5 m5 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XC5B m5 P5 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XC6A n6 m6 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XC6B m6 P6 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3

* 20 pF on OUT, as in the L-type pump
XCOA OUT mout sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XCOB mout VSS sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3

* midpoints held halfway
XR4A n4 m4 VSS sky130_fd_pr__res_high_po_0p35 l=5000
XR4B m4 P4 VSS sky130_fd_pr__res_high_po_0p35 l=5000
XR5A n5 m5 VSS sky130_fd_pr__res_high_po_0p35 l=5000
XR5B m5 P5 VSS sky130_fd_pr__res_high_po_0p35 l=5000
XR6A n6 m6 VSS sky130_fd_pr__res_high_po_0p35 l=5000
XR6B m6 P6 VSS sky130_fd_pr__res_high_po_0p35 l=5000
XROA OUT mout VSS sky130_fd_pr__res_high_po_0p35 l=5000
XROB mout VSS VSS sky130_fd_pr__res_high_po_0p35 l=5000

* bottom plates, 5% to VSS (the kit's MIM has none)
Cb1 P1 VSS 3p
Cb2 P2 VSS 1p
Cb3 P3 VSS 1p
Cb4a m4 VSS 2p
Cb4b P4 VSS 2p
Cb5a m5 VSS 2p
Cb5b P5 VSS 2p
Cb6a m6 VSS 2p
Cb6b P6 VSS 2p
Cboa mout VSS 2p

* wires
Cwn1 n1 VSS 20f
Cwn2 n2 VSS 20f
Cwn3 n3 VSS 20f
Cwn4 n4 VSS 20f
Cwn5 n5 VSS 20f
Cwn6 n6 VSS 20f
Cwout OUT VSS 50f
.ends filkor_dickson

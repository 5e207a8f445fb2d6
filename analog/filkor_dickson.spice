* filkor_dickson: six-stage pMOS Dickson pump, comparison only

* Diode-connected transfer pMOS with its well on the higher node.
.subckt filkor_dickson_stage LO HI
* 100 um, so the drop across each diode stays close to its threshold
XM1 HI HI LO well sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XMW1 well HI LO well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW2 well LO HI well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends filkor_dickson_stage

.subckt filkor_dickson VDD VSS P1 P2 P3 P4 P5 P6 OUT

XSIN VDD n1 filkor_dickson_stage
XS1 n1 n2 filkor_dickson_stage
XS2 n2 n3 filkor_dickson_stage
XS3 n3 n4 filkor_dickson_stage
XS4 n4 n5 filkor_dickson_stage
XS5 n5 n6 filkor_dickson_stage
XSOUT n6 OUT filkor_dickson_stage

* coupling capacitors, 20 pF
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

* midpoints held halfway
XR4A n4 m4 VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XR4B m4 P4 VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XR5A n5 m5 VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XR5B m5 P5 VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XR6A n6 m6 VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XR6B m6 P6 VSS sky130_fd_pr__res_high_po w=0.35 l=5000

* bottom plates, 5% to VSS (the kit's MIM has none)
Cb1 P1 VSS 1p
Cb2 P2 VSS 1p
Cb3 P3 VSS 1p
Cb4a m4 VSS 2p
Cb4b P4 VSS 2p
Cb5a m5 VSS 2p
Cb5b P5 VSS 2p
Cb6a m6 VSS 2p
Cb6b P6 VSS 2p

* wires
Cwn1 n1 VSS 20f
Cwn2 n2 VSS 20f
Cwn3 n3 VSS 20f
Cwn4 n4 VSS 20f
Cwn5 n5 VSS 20f
Cwn6 n6 VSS 20f
Cwout OUT VSS 50f
.ends filkor_dickson

* filkor_pump: six-stage leakage-pulled-gate L-type charge pump

* One transfer switch with its own gate leak bank.
* LO and HI are the nodes it joins, SHUT the gate of M3 (LO, or PHA at the input).
* X, Y and DY are the phases of LO, HI and the delayed phase paired with Y.
* XG0, XG1, DY0, DY1 are the same phases gated by CODE0 and CODE1.
.subckt filkor_pump_stage LO HI SHUT X Y DY XG0 XG1 DY0 DY1 VSS

* transfer switch, gate node about 0.2 pF
XM1 HI gt LO well sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
* equalises gt to HI within a nanosecond at turn-off
XM3 gt SHUT HI well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* well to the higher node
XMW1 well HI LO well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW2 well LO HI well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Forward diode so the chain follows OUT down while the clock is stopped.
XMD HI HI LO well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fixed 40 fF leak segment
XML gt X d VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR d Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC d DY sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* CODE0 segment, 40 fF
XML0 gt XG0 d0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR0 d0 Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0 d0 DY0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* CODE1 segment, 80 fF
XML1 gt XG1 d1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1 d1 Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 d1 DY1 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17

* local wires
Cgt gt VSS 5f
Cd d VSS 2f
Cd0 d0 VSS 2f
Cd1 d1 VSS 2f
.ends filkor_pump_stage

.subckt filkor_pump_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends filkor_pump_inv

.subckt filkor_pump_nand A B Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA Y A mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB mid B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends filkor_pump_nand

.subckt filkor_pump VDD VSS PHA PHB DPHA DPHB P1 P2 P3 P4 P5 P6 CODE0 CODE1 OUT

* leak gates, phase AND code
XNA0 PHA CODE0 na0 VDD VSS filkor_pump_nand
XNA1 PHA CODE1 na1 VDD VSS filkor_pump_nand
XNB0 PHB CODE0 nb0 VDD VSS filkor_pump_nand
XNB1 PHB CODE1 nb1 VDD VSS filkor_pump_nand
XIA0 na0 pha0 VDD VSS filkor_pump_inv
XIA1 na1 pha1 VDD VSS filkor_pump_inv
XIB0 nb0 phb0 VDD VSS filkor_pump_inv
XIB1 nb1 phb1 VDD VSS filkor_pump_inv

* A disabled segment keeps its delayed phase high, so its D never moves.
XIDA DPHA dphan VDD VSS filkor_pump_inv
XIDB DPHB dphbn VDD VSS filkor_pump_inv
XNDA0 dphan CODE0 dpha0 VDD VSS filkor_pump_nand
XNDA1 dphan CODE1 dpha1 VDD VSS filkor_pump_nand
XNDB0 dphbn CODE0 dphb0 VDD VSS filkor_pump_nand
XNDB1 dphbn CODE1 dphb1 VDD VSS filkor_pump_nand

* Input switch. M3 is gated by PHA because its source VDD never falls.
XSIN VDD n1 PHA PHA PHB DPHB pha0 pha1 dphb0 dphb1 VSS filkor_pump_stage

* transfer chain
XS1 n1 n2 n1 PHB PHA DPHA phb0 phb1 dpha0 dpha1 VSS filkor_pump_stage
XS2 n2 n3 n2 PHA PHB DPHB pha0 pha1 dphb0 dphb1 VSS filkor_pump_stage
XS3 n3 n4 n3 PHB PHA DPHA phb0 phb1 dpha0 dpha1 VSS filkor_pump_stage
XS4 n4 n5 n4 PHA PHB DPHB pha0 pha1 dphb0 dphb1 VSS filkor_pump_stage
XS5 n5 n6 n5 PHB PHA DPHA phb0 phb1 dpha0 dpha1 VSS filkor_pump_stage

* output switch, as strong as the others
XSOUT n6 OUT n6 PHA PHB DPHB pha0 pha1 dphb0 dphb1 VSS filkor_pump_stage

* coupling capacitors, 20 pF
XC1 n1 P1 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC2 n2 P2 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC3 n3 P3 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* Nodes 4 to 6 would pass 5.0 V across one MIM, so each is two 40 pF in series.
XC4A n4 m4 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XC4B m4 P4 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XC5A n5 m5 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XC5B m5 P5 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XC6A n6 m6 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XC6B m6 P6 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3

* Midpoints held halfway, about 4.6 MOhm each. The six pairs draw about 1.7 uA in all.
XR4A n4 m4 VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XR4B m4 P4 VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XR5A n5 m5 VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XR5B m5 P5 VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XR6A n6 m6 VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XR6B m6 P6 VSS sky130_fd_pr__res_high_po w=0.35 l=5000

* output capacitor, 40 pF as two 80 pF in series
XCOA OUT mo sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XCOB mo VSS sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XROA OUT mo VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XROB mo VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5000

* The kit's MIM has no bottom-plate parasitic. We add 5% from each bottom plate (second pin) to VSS.
Cb1 P1 VSS 1p
Cb2 P2 VSS 1p
Cb3 P3 VSS 1p
Cb4a m4 VSS 2p
Cb4b P4 VSS 2p
Cb5a m5 VSS 2p
Cb5b P5 VSS 2p
Cb6a m6 VSS 2p
Cb6b P6 VSS 2p
Cboa mo VSS 4p
Cbd DPHA VSS 6f
Cbb DPHB VSS 8f
Cbda0 dpha0 VSS 6f
Cbda1 dpha1 VSS 12f
Cbdb0 dphb0 VSS 8f
Cbdb1 dphb1 VSS 16f

* wires along the pump
Cwpha PHA VSS 100f
Cwphb PHB VSS 100f
Cwdpha DPHA VSS 100f
Cwdphb DPHB VSS 100f
Cwpha0 pha0 VSS 80f
Cwpha1 pha1 VSS 80f
Cwphb0 phb0 VSS 80f
Cwphb1 phb1 VSS 80f
Cwdpha0 dpha0 VSS 80f
Cwdpha1 dpha1 VSS 80f
Cwdphb0 dphb0 VSS 80f
Cwdphb1 dphb1 VSS 80f
Cwn1 n1 VSS 20f
Cwn2 n2 VSS 20f
Cwn3 n3 VSS 20f
Cwn4 n4 VSS 20f
Cwn5 n5 VSS 20f
Cwn6 n6 VSS 20f
Cwout OUT VSS 50f
.ends filkor_pump

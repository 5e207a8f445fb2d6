* filkor_pump as it stood with a 60 to 120 fF bank of three base units, a case for the C_LK segment rewrite
* Wire loads and bottom plates come from the extraction of the drawn layout.

* One transfer switch with its own gate leak bank.
* LO and HI are the nodes it joins, X, Y and DY the phases of LO, HI and the delayed phase paired with Y.
* XG0, XG1, DY0, DY1 are the same phases gated by CODE0 and CODE1.
.subckt filkor_pump_stage LO HI GT X Y DY XG0 XG1 DY0 DY1 VSS

* Transfer switch. At slow -40 C a wider M1 loses more charge backwards at each turn-off than
* it gains, and 25 um gave 0.5 pC less a cycle at 8 V than 18 um. Under 16 um the hot end loses.
XM1 HI GT LO well sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
* Resets GT to HI as soon as LO falls a threshold below it. Wider adds to the gate node more
* than it speeds the reset.
XM3 GT LO HI well sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Two diodes hold GT within about 2.7 V of LO, so a gate pulled to VSS at start-up
* cannot keep M1 on for good.
XK1 clamp clamp LO well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK2 GT GT clamp well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* well to the higher node
XMW1 well HI LO well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW2 well LO HI well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Forward diode so the chain follows OUT down while the clock is stopped.
XMD HI HI LO well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* C_LK bank of 60, 80, 100 and 120 fF for CODE 0 to 3, in 20 fF units. The best bank moves
* from 60 to 80 fF at slow -40 C (the pump stops under 45 fF) to 120 fF and more at tt and
* fast, since the leak charge grows with 2 VDD - VTN while the turn-off loss grows with the
* gate drop.
XML GT X d VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR d Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA d DY sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XCB d DY sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XCC d DY sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04

* CODE0 segment, one unit
XML0 GT XG0 d0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR0 d0 Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0 d0 DY0 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04

* CODE1 segment, two units
XML1 GT XG1 d1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1 d1 Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1A d1 DY1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC1B d1 DY1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
.ends filkor_pump_stage

* Input switch from VDD. Its source never falls, so M3 is gated by PHA, and a fixed leak
* takes the gate to about VSS while PHA is high. A code would change nothing here,
* since the gate cannot usefully go below VSS.
.subckt filkor_pump_input VDD N1 PHA PHB DPHB VSS
* two 100 um halves, because the gate drive is at most VDD
XM1A N1 gt VDD well sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XM1B N1 gt VDD well sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XM3 gt PHA N1 well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMW1 well N1 VDD well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW2 well VDD N1 well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD N1 N1 VDD well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 200 fF takes the 0.4 pF gate from the low level of node 1 to about VSS
XML gt PHA d VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR d PHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC d DPHB sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends filkor_pump_input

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

* input switch
XSIN VDD n1 PHA PHB DPHB VSS filkor_pump_input

* transfer chain
XS1 n1 n2 gate1 PHB PHA DPHA phb0 phb1 dpha0 dpha1 VSS filkor_pump_stage
XS2 n2 n3 gate2 PHA PHB DPHB pha0 pha1 dphb0 dphb1 VSS filkor_pump_stage
XS3 n3 n4 gate3 PHB PHA DPHA phb0 phb1 dpha0 dpha1 VSS filkor_pump_stage
XS4 n4 n5 gate4 PHA PHB DPHB pha0 pha1 dphb0 dphb1 VSS filkor_pump_stage
XS5 n5 n6 gate5 PHB PHA DPHA phb0 phb1 dpha0 dpha1 VSS filkor_pump_stage

* output switch, as strong as the others
XSOUT n6 OUT gate_out PHA PHB DPHB pha0 pha1 dphb0 dphb1 VSS filkor_pump_stage

* Node 1 refills fully to VDD, so its high level is set by its droop as it hands on about
* 15 pC a cycle. 60 pF there keeps it near 3.3 V, and the other stages take 20 pF.
XC1 n1 P1 sky130_fd_pr__cap_mim_m3_1 w=173.24 l=173.24
XC2 n2 P2 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC3 n3 P3 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* Nodes 4 to 6 would pass 5.0 V across one MIM, so each is two 40 pF in series.
XC4A n4 m4 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XC4B m4 P4 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XC5A n5 m5 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XC5B m5 P5 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XC6A n6 m6 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XC6B m6 P6 sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3

* Midpoints held halfway, about 4.6 MOhm each. In regulation the three pairs draw
* about 1.7 uA from the chain.
XR4A n4 m4 VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XR4B m4 P4 VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XR5A n5 m5 VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XR5B m5 P5 VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XR6A n6 m6 VSS sky130_fd_pr__res_high_po w=0.35 l=5000
XR6B m6 P6 VSS sky130_fd_pr__res_high_po w=0.35 l=5000

* No capacitor on OUT. 40 pF there held 28% of the start-up charge, and start-up at slow took
* 10.25 us with it, while the 100 pF load alone keeps the ripple under 250 mV.
.ends filkor_pump

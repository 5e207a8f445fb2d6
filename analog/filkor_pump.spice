* filkor_pump: six-stage leakage-pulled-gate L-type charge pump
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

* C_LK bank in 20 fF units: 120, 180, 420 and 480 fF for CODE 0 to 3, each unit's bottom plate on
* D. At OUT = 7.0 V the charge per cycle peaks near 100 fF at slow -40 C, 200 fF at tt and 340 fF
* at fast (the leak charge grows with 2 VDD - VTN, the turn-off loss with the gate drop), and it
* falls off a cliff under 80 fF at slow -40 C, so the reset code CODE 0 stays above it.
* Leak switches take 1 um a unit; resets stay at 1 um, 3 ns into 300 fF.
XML GT X d VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMR d Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA1 DY d sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XCA2 DY d sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XCA3 DY d sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XCA4 DY d sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XCA5 DY d sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XCA6 DY d sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04

* CODE0 segment, 60 fF
XML0 GT XG0 d0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR0 d0 Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0A DY0 d0 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC0B DY0 d0 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC0C DY0 d0 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04

* CODE1 segment, 300 fF
XML1 GT XG1 d1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMR1 d1 Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1A DY1 d1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC1B DY1 d1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC1C DY1 d1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC1D DY1 d1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC1E DY1 d1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC1F DY1 d1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC1G DY1 d1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC1H DY1 d1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC1I DY1 d1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC1J DY1 d1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC1K DY1 d1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC1L DY1 d1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC1M DY1 d1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC1N DY1 d1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC1O DY1 d1 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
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

* Final two stages of a plate driver, beside its plate, so that no net carrying a 20 pF edge
* leaves the pump. IN comes from the clock generator's predriver and OUT has its polarity.
.subckt filkor_pump_driver IN OUT VDD VSS
XMP1 mid IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=140 l=0.5 ad=40.6 as=40.6 pd=280.58 ps=280.58
XMN1 mid IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* about 2 ns edges into 21 pF, pMOS 3.8 times the nMOS to even the edges
XMP2 OUT mid VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=660 l=0.5 ad=191.4 as=191.4 pd=1320.58 ps=1320.58
XMN2 OUT mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=175 l=0.5 ad=50.75 as=50.75 pd=350.58 ps=350.58
.ends filkor_pump_driver

* Midpoint resistor of a series pair, as drawn: twenty 250 um res_high_po_0p35 segments, about
* 5.0 MOhm at tt.
.subckt filkor_pump_midres A B VSS
XR1 A s1 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR2 s1 s2 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR3 s2 s3 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR4 s3 s4 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR5 s4 s5 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR6 s5 s6 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR7 s6 s7 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR8 s7 s8 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR9 s8 s9 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR10 s9 s10 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR11 s10 s11 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR12 s11 s12 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR13 s12 s13 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR14 s13 s14 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR15 s14 s15 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR16 s15 s16 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR17 s16 s17 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR18 s17 s18 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR19 s18 s19 VSS sky130_fd_pr__res_high_po_0p35 l=250
XR20 s19 B VSS sky130_fd_pr__res_high_po_0p35 l=250
.ends filkor_pump_midres

.subckt filkor_pump VDD VSS PHA PHB DPHA DPHB DRIVE1 DRIVE2 DRIVE3 DRIVE4 DRIVE5 DRIVE6 CODE0 CODE1 OUT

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

* Midpoints held halfway. In regulation the three pairs draw about 1.6 uA from the chain.
XR4A n4 m4 VSS filkor_pump_midres
XR4B m4 P4 VSS filkor_pump_midres
XR5A n5 m5 VSS filkor_pump_midres
XR5B m5 P5 VSS filkor_pump_midres
XR6A n6 m6 VSS filkor_pump_midres
XR6B m6 P6 VSS filkor_pump_midres

* plate drivers; node 1 has 60 pF, so three in parallel
XD1A DRIVE1 P1 VDD VSS filkor_pump_driver
XD1B DRIVE1 P1 VDD VSS filkor_pump_driver
XD1C DRIVE1 P1 VDD VSS filkor_pump_driver
XD2 DRIVE2 P2 VDD VSS filkor_pump_driver
XD3 DRIVE3 P3 VDD VSS filkor_pump_driver
XD4 DRIVE4 P4 VDD VSS filkor_pump_driver
XD5 DRIVE5 P5 VDD VSS filkor_pump_driver
XD6 DRIVE6 P6 VDD VSS filkor_pump_driver

* 20 pF on OUT, two 40 pF in series like the upper stages. At ff, 1.98 V and -40 C one pulse
* is about 24 pC, which with the droop of a skipped cycle passes 250 mV on the 100 pF load alone.
XCOA OUT mout sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XCOB mout VSS sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3
XROA OUT mout VSS filkor_pump_midres
XROB mout VSS VSS filkor_pump_midres
.ends filkor_pump

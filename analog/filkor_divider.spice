* Filkor feedback divider, res_high_po string with 4-bit trim
.subckt filkor_divider OUT FB TRIM0 TRIM1 TRIM2 TRIM3 VSS

* Every segment is built from one unit (w=0.35 l=56, about 56.8 kOhm), so the ratio holds over
* process and temperature, contact heads included.

* OUT to MID, 15 units
XRU1 OUT UP1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRU2 UP1 UP2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRU3 UP2 UP3 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRU4 UP3 UP4 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRU5 UP4 UP5 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRU6 UP5 UP6 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRU7 UP6 UP7 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRU8 UP7 UP8 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRU9 UP8 UP9 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRU10 UP9 UP10 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRU11 UP10 UP11 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRU12 UP11 UP12 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRU13 UP12 UP13 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRU14 UP13 UP14 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRU15 UP14 MID VSS sky130_fd_pr__res_high_po w=0.35 l=56

* MID to FB, 14 units
XRM1 MID MD1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRM2 MD1 MD2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRM3 MD2 MD3 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRM4 MD3 MD4 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRM5 MD4 MD5 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRM6 MD5 MD6 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRM7 MD6 MD7 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRM8 MD7 MD8 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRM9 MD8 MD9 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRM10 MD9 MD10 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRM11 MD10 MD11 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRM12 MD11 MD12 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRM13 MD12 MD13 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRM14 MD13 FB VSS sky130_fd_pr__res_high_po w=0.35 l=56

* FB to trim, 5.75 units
XRL1 FB LO1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRL2 LO1 LO2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRL3 LO2 LO3 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRL4 LO3 LO4 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRL5 LO4 LO5 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRH1 LO5 LO6 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRH2 LO5 LO6 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRQ1 LO6 T0 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRQ2 LO6 T0 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRQ3 LO6 T0 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRQ4 LO6 T0 VSS sky130_fd_pr__res_high_po w=0.35 l=56

* trim segments, U/28, U/14, U/7 and 2U/7
XRT0_1 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_2 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_3 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_4 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_5 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_6 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_7 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_8 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_9 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_10 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_11 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_12 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_13 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_14 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_15 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_16 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_17 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_18 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_19 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_20 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_21 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_22 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_23 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_24 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_25 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_26 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_27 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT0_28 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT1_1 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT1_2 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT1_3 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT1_4 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT1_5 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT1_6 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT1_7 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT1_8 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT1_9 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT1_10 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT1_11 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT1_12 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT1_13 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT1_14 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT2_1 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT2_2 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT2_3 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT2_4 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT2_5 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT2_6 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT2_7 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT3_1 T3 T3M VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT3_2 T3 T3M VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT3_3 T3 T3M VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT3_4 T3 T3M VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT3_5 T3 T3M VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT3_6 T3 T3M VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT3_7 T3 T3M VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT3_8 T3M VSS VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT3_9 T3M VSS VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT3_10 T3M VSS VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT3_11 T3M VSS VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT3_12 T3M VSS VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT3_13 T3M VSS VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRT3_14 T3M VSS VSS sky130_fd_pr__res_high_po w=0.35 l=56

* trim switches
* W=40 keeps Ron near 100 Ohm, so its drift from 27 C to the corners moves OUT by well under 0.1%.
XMT0 T0 TRIM0 T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMT1 T1 TRIM1 T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMT2 T2 TRIM2 T3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMT3 T3 TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* compensation, OUT to MID to FB
* Two MIMs in series hold the 5.8 V, each sized so their split matches the string at MID.
XCU MID OUT sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCM MID FB sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* compensation, FB to VSS
XCB1 FB VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=32.8
XCB2 FB VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=32.8

* capacitor trim
* Each code step adds one unit (28 fF) on FB, so the capacitive ratio follows the string at every code.
XCT0_1 CT0 FB sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCT1_1 CT1 FB sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCT1_2 CT1 FB sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCT2_1 CT2 FB sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCT2_2 CT2 FB sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCT2_3 CT2 FB sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCT2_4 CT2 FB sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCT3_1 CT3 FB sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCT3_2 CT3 FB sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCT3_3 CT3 FB sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCT3_4 CT3 FB sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCT3_5 CT3 FB sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCT3_6 CT3 FB sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCT3_7 CT3 FB sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCT3_8 CT3 FB sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XMC0 CT0 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1 CT1 TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 CT2 TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 CT3 TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MIM bottom plates, 5% of each capacitor
* The kit model has no bottom-plate capacitance, so we add it by hand. The second pin of a MIM is
* its bottom plate. XCU has it on OUT and XCB on VSS, so only XCM and the trim units load FB.
CBPU OUT VSS 97f
CBPM FB VSS 103f
CBPT FB VSS 21f

* wire loads
CWFB FB VSS 20f
CWMID MID VSS 10f
CWT T0 VSS 5f

.ends filkor_divider

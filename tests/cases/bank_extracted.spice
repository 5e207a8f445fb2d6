* Lines of the pump extracted from an earlier layout: every always-on C_LK segment, the input
* switch's leak and a few nets beside them.
.subckt filkor_pump VDD VSS PHA PHB DPHA DPHB P1 P2 P3 P4 P5 P6 CODE0 CODE1 OUT
X15 xs4_d DPHB sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X46 xsin_d DPHB sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X65 xsout_d DPHB sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X74 xs4_d DPHB sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X86 gate3 PHB xs3_d VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
X94 gate2 PHA xs2_d VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
X106 gate1 PHB xs1_d VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
X118 xsout_d DPHB sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X142 xs5_d DPHA sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X155 xs3_d DPHA sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X187 xs5_d DPHA sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X195 xs3_d DPHA sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X219 xs2_d DPHB sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X247 xs2_d PHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X254 xs4_d DPHB sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X262 xs1_d PHA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X267 xs3_d PHA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X271 xs2_d DPHB sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X289 xs1_d DPHA sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X295 xsout_d DPHB sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X345 xs1_d DPHA sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X352 gate5 PHB xs5_d VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
X365 gate4 PHA xs4_d VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
X366 gate_out PHA xsout_d VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
X376 xs5_d DPHA sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X391 xs3_d DPHA sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X418 xsin_d PHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X469 xs2_d DPHB sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X531 xsout_d PHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X538 xs1_d DPHA sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
X543 xsin_gt PHA xsin_d VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X545 xs5_d PHA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X556 xs4_d PHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 xs3_d0 dpha0 sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04
Cw81 DPHA xs3_d 3.49886e-15
Cw349 PHA xs3_d 3.9285e-16
Cw407 PHB xs3_d 8.6593e-16
Cw608 VSS xs3_d 3.41823e-15
Cw657 dpha0 xs3_d 9.633e-17
Cw691 dpha1 xs3_d 1.5416e-16
Cw823 gate3 xs3_d 8.952e-16
Cw997 n3 xs3_d 2.47e-18
Cw1008 n4 xs3_d 7.114e-17
Cw1269 phb0 xs3_d 6.4759e-16
Cw1284 phb1 xs3_d 1.0271e-16
Cw1319 xs3_clamp xs3_d 2.6202e-16
Cw1322 xs3_d xs3_d0 1.04697e-15
Cw1323 xs3_d xs3_d1 5.1557e-16
Cw1324 xs3_d xs3_well 3.2746e-16
Cw77 DPHA xs1_d 3.49886e-15
Cw119 DPHB xs2_d 3.49886e-15
Cw123 DPHB xs4_d 3.49886e-15
Cw85 DPHA xs5_d 3.49886e-15
Cw130 DPHB xsout_d 3.49886e-15
Cw127 DPHB xsin_d 8.8568e-15
Cw1355 xsout_d0 xsout_d1 1.68598e-15
.ends filkor_pump

* stage nodes with wire capacitors, for the model's parasitic count
.subckt filkor_pump VDD VSS PHA PHB DPHA DPHB P1 P2 P3 P4 P5 P6 CODE0 CODE1 OUT
X6 n1 P1 sky130_fd_pr__cap_mim_m3_1 l=33.34 w=33.34
Cw1 n1 VSS 100f
Cw2 n1 P1 2.6p
Cw3 n2 PHA 40f
Cw4 n2 n3 10f
Cw5 n4 m4 1p
Cw6 VSS n4 0.07p
Cw7 OUT n6 12f
Cw8 OUT VSS 3e-15
.ends filkor_pump

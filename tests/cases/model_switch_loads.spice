* extracted capacitance around the switch of stage 3, n3 to n4
.subckt filkor_pump VDD VSS PHA PHB DPHA DPHB DRIVE1 DRIVE2 DRIVE3 DRIVE4 DRIVE5 DRIVE6 CODE0 CODE1 OUT
Cw1 gate3 n4 6f
Cw2 gate3 VSS 3f
Cw3 PHA gate3 1f
Cw4 n3 gate3 2f
Cw5 xs3_d VSS 5f
Cw6 xs3_well n4 4f
Cw7 gate3 xs3_d 9f
Cw8 gate4 n4 7f
.ends filkor_pump

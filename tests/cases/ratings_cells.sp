ratings case with known terminal voltages
* Stand-ins carry the kit's device names so that the case runs without the PDK.
.param amp1=6 amp2=4

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1
R1 d s 1g
R2 g s 1g
R3 b s 1g
.ends

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1
R1 d s 1g
R2 g s 1g
R3 b s 1g
.ends

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 1f
.ends

.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
R1 r0 r1 1k
.ends

.subckt inner top gate vss
XP1 top gate mid top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XR1 mid vss vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends

.subckt cell drain gate source vss
XN1 drain gate source vss
+ sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XC1 drain mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Rmid mid vss 1k
Xin drain gate vss inner
.ends

Vd1 d1 0 PWL(0 0 1u {amp1} 2u 0)
Vg1 g1 0 1
Vs1 s1 0 0.5
X1 d1 g1 s1 0 cell

Vd2 d2 0 PWL(0 0 1u {amp2} 2u 0)
Vg2 g2 0 2
X2 d2 g2 0 0 cell

.tran 10n 2u
.end

* junction case: one pump stage as drawn in the schematic, and the same flat with renumbered devices

.subckt stage lo hi gt x y vss
XM1 hi gt lo well sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMW1 well hi lo well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML gt x d vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR d y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC d x sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
.ends

.subckt stage_flat lo hi gt x y vss
X0 xs_d y vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 gt x xs_d vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
X2 hi gt lo xs_well sky130_fd_pr__pfet_g5v0d10v5 ad=5.22 pd=36.58 as=5.22 ps=36.58 w=18 l=0.5
X3 xs_well hi lo xs_well sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
C0 xs_d 0 1.2f
.ends

junction case with forward and reverse drain junctions of the kit's 5 V devices
.lib KIT_LIBRARY tt
* the nMOS card's own tnom, so that its saturation current needs no temperature scaling
.temp 30

* Each gate sits on the higher of drain and source or below it, so no channel conducts, and bodies
* have their own sources apart from the source terminals.
.subckt cell nd pd rd ns ps sub well
XN nd nd ns sub sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP pd pd ps well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR rd ns ns sub sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

* n+ 0.7 V below the substrate, p+ 0.8 V above its n-well, n+ 1 V above the substrate
Vnd nd 0 -0.7
Vpd pd 0 2.6
Vrd rd 0 1.0
Vns ns 0 0
Vps ps 0 1.8
Vsub sub 0 0
Vwell well 0 1.8
Xcell nd pd rd ns ps sub well cell
.end

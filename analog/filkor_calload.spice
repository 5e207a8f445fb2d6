* Filkor calibration load, switched 100 uA sink on OUT
.subckt filkor_calload VDD VSS CAL_LOAD OUT

* reference, (VDD - VGS) / R
* The poly resistor rises with temperature and its high corner comes with fast devices, which
* cancels most of the VDD and VGS spread. About 12.5 uA at tt, switched off with CAL_LOAD.
XR1 VDD g VSS sky130_fd_pr__res_high_po w=0.35 l=66
* replica of the stacked device below OUT, so M1 sits at the drain voltage of the sink
XMRT g VDD d1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide, so VGS stays low and the slow corner loses less
XM1 d1 g s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMEN s1 CAL_LOAD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink, eight times the reference
* RS takes most of OUT, so the stacked device sees under 6 V while on. Without RS its impact
* ionization current, which leaves through the substrate, grows to about half the sink at 8 V.
XRS OUT r VSS sky130_fd_pr__res_high_po w=1.41 l=125
* Gate at VDD. With CAL_LOAD low its source stops a threshold below VDD, so it holds off OUT up to 10.9 V.
XMTOP r VDD a VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSINK a g s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSW s2 CAL_LOAD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pull-down, so a floating CAL_LOAD keeps the sink off, about 1 uA from a high CAL_LOAD
XMPD CAL_LOAD VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends filkor_calload

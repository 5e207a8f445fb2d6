* filkor_pump bench drive and load: phases and predrivers from sources, 100 uA sink
.param code=3
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)}
.param t0=100n

* supply and code pins
VDD VDD 0 {vdd}
VC0 CODE0 0 {vdd*bit0}
VC1 CODE1 0 {vdd*bit1}

* logic phases through 100 Ohm, clock stopped until t0
VPHA pha_s 0 PULSE(0 {vdd} {t0+1n} 1n 1n 21n 50n)
VPHB phb_s 0 PULSE(0 {vdd} {t0+26n} 1n 1n 21n 50n)
VDPHA dpha_s 0 PULSE({vdd} 0 {t0+28.5n} 1n 1n 18.5n 50n)
VDPHB dphb_s 0 PULSE({vdd} 0 {t0+3.5n} 1n 1n 18.5n 50n)
RPHA pha_s PHA 100
RPHB phb_s PHB 100
RDPHA dpha_s DPHA 100
RDPHB dphb_s DPHB 100

* predrivers through 100 Ohm, early by the pump's own two driver stages
VPA pa_s 0 PULSE(0 {vdd} {t0} 1n 1n 21n 50n)
VPB pb_s 0 PULSE(0 {vdd} {t0+25n} 1n 1n 21n 50n)
RP1 pb_s DRIVE1 100
RP2 pa_s DRIVE2 100
RP3 pb_s DRIVE3 100
RP4 pa_s DRIVE4 100
RP5 pb_s DRIVE5 100
RP6 pa_s DRIVE6 100

Xdut VDD 0 PHA PHB DPHA DPHB DRIVE1 DRIVE2 DRIVE3 DRIVE4 DRIVE5 DRIVE6 CODE0 CODE1 OUT filkor_pump

* 100 uA cascoded mirror sink, which stops at 0 V, plus the divider and 100 pF
CL OUT 0 100p
RDIV OUT 0 2Meg
VBIAS bias 0 5
IREF bias ref 100u
XMREF ref ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSINK sink ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Bench sink only. The cascodes sit on their own sources, so no drain current leaks to the substrate.
VCAS cas 0 2.5
VCAS2 cas2 0 4.5
VCAS3 cas3 0 6.5
XMCAS stack cas sink sink sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCAS2 stack2 cas2 stack stack sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCAS3 load cas3 stack2 stack2 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
VLOAD OUT load 0

* Filkor clocked comparator, StrongARM latch with SR output latch
.subckt filkor_comparator VDD VSS INP INN STROBE ABOVE

* tail and input pair
* 10 um2 per input device sets the offset, about 4.5 mV sigma.
XMTAIL TAIL STROBE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMINP DP INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMINN DN INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cross-coupled latch
XMLNP OP ON DP VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLNN ON OP DN VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLPP OP ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLPN ON OP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output keepers
* VTN + |VTP| exceeds VDD at ss -40 C, so OP and ON can stall near VTN with both latch pairs off.
* These weak always-on pMOS keep current in the nMOS pair until it resolves.
XMKP OP VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKN ON VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharge
XMRP OP STROBE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN ON STROBE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRDP DP STROBE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRDN DN STROBE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TAIL is precharged as well. Left floating, it creeps up through the pair at a rate set by leakage,
* so the gate charge drawn from FB at each strobe would move with temperature.
XMRT TAIL STROBE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
* Equal loads on OP and ON whatever the latch holds, to avoid a decision-dependent offset.
XMSN SET OP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP SET OP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRSN RESET ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSP RESET ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NOR SR latch
XMQN1 ABOVE RESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN2 ABOVE BELOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP1 QS RESET VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQP2 ABOVE BELOW QS VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN1 BELOW SET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN2 BELOW ABOVE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP1 BS SET VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP2 BELOW ABOVE BS VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REF decoupling
* The pair kicks both inputs as TAIL falls. FB carries about 5.8 pF, so INN gets 4 pF here to keep
* the kick on REF close to that on FB. Without it, 1 pF on REF gives a 10 mV offset.
XCREF INN VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* wire loads
CWOP OP VSS 2f
CWON ON VSS 2f
CWABOVE ABOVE VSS 5f

.ends filkor_comparator

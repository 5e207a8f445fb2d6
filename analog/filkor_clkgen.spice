* Filkor clock generator
.subckt filkor_clkgen VDD VSS CLK EN ABOVE PHA PHB DPHA DPHB DRIVE1 DRIVE2 DRIVE3 DRIVE4 DRIVE5 DRIVE6 STROBE PUMP_ON

* input buffers
XMP1 clock_in_b CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN1 clock_in_b CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 clock clock_in_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMN2 clock clock_in_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3 clock_b clock VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMN3 clock_b clock VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4 enable_b EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN4 enable_b EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cycle request, EN high and ABOVE low
XMP5 request_p1 enable_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP6 request ABOVE request_p1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN5 request enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN6 request ABOVE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate flip-flop, master open while CLK is high
XMN7 request clock master VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7 request clock_b master VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP8 master_b master VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN8 master_b master VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP9 master_hold_p master_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP10 master clock master_hold_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9 master clock_b master_hold_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN10 master_hold_n master_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slave opens at the falling edge of CLK
XMN11 master_b clock_b slave VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP11 master_b clock slave VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* EN low clears the gate at once, which also fixes the state at power-up
XMP12 gate_p1 slave VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP13 gate enable_b gate_p1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN12 gate slave VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN13 gate enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP14 slave_hold_p gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP15 slave clock_b slave_hold_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN14 slave clock slave_hold_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN15 slave_hold_n gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PUMP_ON
XMP16 pump_on_b gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN16 pump_on_b gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP17 PUMP_ON pump_on_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN17 PUMP_ON pump_on_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* non-overlap
* Each phase starts a fixed RC delay after the other phase was told to stop. Phase A also
* waits for b_done after an enabled cycle, so a gate that drops at that CLK falling edge
* settles before phase A could start.
XMP18 a_stop_ramp a_start_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast precharge blocks the other phase at once
XR1 a_stop_ramp a_stop_discharge VSS sky130_fd_pr__res_high_po w=0.35 l=18 $ RC runs long where the gates run short, which holds the gap over corners
XMN18 a_stop_discharge a_start_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1 a_stop_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 $ bottom plate on VSS, so its parasitic is shorted
XMP19 a_done a_stop_ramp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN19 a_done a_stop_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP20 b_stop_ramp b_start_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2 b_stop_ramp b_stop_discharge VSS sky130_fd_pr__res_high_po w=0.35 l=18
XMN20 b_stop_discharge b_start_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2 b_stop_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XMP21 b_done b_stop_ramp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN21 b_done b_stop_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP22 a_start_b clock_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP23 a_start_b gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP24 a_start_b b_done VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN22 a_start_b_n1 b_done VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN23 a_start_b_n2 gate a_start_b_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN24 a_start_b clock_b a_start_b_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP25 b_start_b clock VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP26 b_start_b gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP27 b_start_b a_done VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN25 b_start_b_n1 a_done VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN26 b_start_b_n2 gate b_start_b_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN27 b_start_b clock b_start_b_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP28 a_drive a_start_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ fans out to four chains
XMN28 a_drive a_start_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP29 b_drive b_start_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMN29 b_drive b_start_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* P2 predriver
XMP30 p2_stage1 a_drive VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ taper of about 3.7 per stage, into the pump's driver
XMN30 p2_stage1 a_drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP31 DRIVE2 p2_stage1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=38 l=0.5 ad=11.02 as=11.02 pd=76.58 ps=76.58
XMN31 DRIVE2 p2_stage1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58

* P4 predriver
XMP34 p4_stage1 a_drive VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN34 p4_stage1 a_drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP35 DRIVE4 p4_stage1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=38 l=0.5 ad=11.02 as=11.02 pd=76.58 ps=76.58
XMN35 DRIVE4 p4_stage1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58

* P6 predriver
XMP38 p6_stage1 a_drive VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN38 p6_stage1 a_drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP39 DRIVE6 p6_stage1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=38 l=0.5 ad=11.02 as=11.02 pd=76.58 ps=76.58
XMN39 DRIVE6 p6_stage1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58

* P1 predriver, twice the others, since the pump drives node 1 with three final drivers
XMP42 p1_stage1 b_drive VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN42 p1_stage1 b_drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP43 DRIVE1 p1_stage1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=76 l=0.5 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMN43 DRIVE1 p1_stage1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=22 l=0.5 ad=6.38 as=6.38 pd=44.58 ps=44.58

* P3 predriver
XMP46 p3_stage1 b_drive VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN46 p3_stage1 b_drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP47 DRIVE3 p3_stage1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=38 l=0.5 ad=11.02 as=11.02 pd=76.58 ps=76.58
XMN47 DRIVE3 p3_stage1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58

* P5 predriver
XMP50 p5_stage1 b_drive VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN50 p5_stage1 b_drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP51 DRIVE5 p5_stage1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=38 l=0.5 ad=11.02 as=11.02 pd=76.58 ps=76.58
XMN51 DRIVE5 p5_stage1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58

* PHA buffer
XMP54 pha_stage1 a_drive VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN54 pha_stage1 a_drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP55 pha_stage2 pha_stage1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMN55 pha_stage2 pha_stage1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP56 pha_stage3 pha_stage2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN56 pha_stage3 pha_stage2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP57 PHA pha_stage3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=26 l=0.5 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 1.3 ns edges into 0.55 pF, four stages like the P drivers
XMN57 PHA pha_stage3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PHB buffer
XMP58 phb_stage1 b_drive VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN58 phb_stage1 b_drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP59 phb_stage2 phb_stage1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMN59 phb_stage2 phb_stage1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP60 phb_stage3 phb_stage2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN60 phb_stage3 phb_stage2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP61 PHB phb_stage3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=26 l=0.5 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMN61 PHB phb_stage3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DPHB, falls a fixed delay after PHA rises and rises with its fall
XMP62 dphb_ramp pha_stage2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pha_stage2 runs two stages ahead of PHA, which cancels the gates below
XR3 dphb_ramp dphb_discharge VSS sky130_fd_pr__res_high_po w=0.35 l=32 $ RC is most of the delay and runs long where the gates run short
XMN62 dphb_discharge pha_stage2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3 dphb_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ bottom plate on VSS, so its parasitic is shorted
XMP63 dphb_set_p1 pha_stage3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ pha_stage3 is PHA inverted a stage early, so DPHB rises as PHA falls
XMP64 dphb_set dphb_ramp dphb_set_p1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMN63 dphb_set pha_stage3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN64 dphb_set dphb_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP65 DPHB dphb_set VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 1 pF of C_LK banks
XMN65 DPHB dphb_set VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DPHA, falls a fixed delay after PHB rises and rises with its fall
XMP66 dpha_ramp phb_stage2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4 dpha_ramp dpha_discharge VSS sky130_fd_pr__res_high_po w=0.35 l=32
XMN66 dpha_discharge phb_stage2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4 dpha_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMP67 dpha_set_p1 phb_stage3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP68 dpha_set dpha_ramp dpha_set_p1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMN67 dpha_set phb_stage3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN68 dpha_set dpha_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP69 DPHA dpha_set VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58
XMN69 DPHA dpha_set VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* STROBE, rises a fixed delay after CLK rises and falls with CLK
XMP70 strobe_charge clock_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR5 strobe_charge strobe_ramp VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ with the MIM, about 8 ns of the 10 ns delay
XMN70 strobe_ramp clock_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC5 strobe_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMP71 strobe_late_b strobe_ramp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN71 strobe_late_b strobe_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP72 strobe_late strobe_late_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN72 strobe_late strobe_late_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP73 strobe_b clock VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP74 strobe_b strobe_late VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN73 strobe_b_n1 strobe_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN74 strobe_b clock strobe_b_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP75 STROBE strobe_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 100 fF comparator clock
XMN75 STROBE strobe_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
C1 clock VSS 10f
C2 clock_b VSS 10f
C3 gate VSS 10f
C4 a_drive VSS 50f $ runs along the pump to the three drivers
C5 b_drive VSS 50f

.ends filkor_clkgen

* Filkor top level
.subckt filkor_top VDD VSS CLK EN REF TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 OUT PUMP_ON CAL_LOAD ABOVE

xclkgen vdd_clkgen vss_clkgen CLK EN above_clkgen pha_clkgen phb_clkgen dpha_clkgen dphb_clkgen
+ drive1_clkgen drive2_clkgen drive3_clkgen drive4_clkgen drive5_clkgen drive6_clkgen STROBE PUMP_ON filkor_clkgen
xpump vdd_pump vss_pump PHA PHB DPHA DPHB DRIVE1 DRIVE2 DRIVE3 DRIVE4 DRIVE5 DRIVE6 CODE0 CODE1 out_pump filkor_pump
xdivider OUT FB TRIM0 TRIM1 TRIM2 TRIM3 VSS filkor_divider
xcomparator VDD VSS fb_comparator REF strobe_comparator ABOVE filkor_comparator
xcalload VDD VSS CAL_LOAD out_calload filkor_calload

* Wiring between the blocks, estimated for an assembly with the clock generator under the pump's
* driver row and the divider, comparator and sink beside stage 6. Nets that carry edge or output
* current are met3 straps held under 5 Ohm as inside the pump; met3 at 0.047 Ohm/sq and about
* 0.07 fF/um2 with its fringe on a 4 um strap.

* supplies, 20 um straps from the pads
Rvdd_pump VDD vdd_pump 0.3
Rvss_pump VSS vss_pump 0.3
Rvdd_clkgen VDD vdd_clkgen 0.6
Rvss_clkgen VSS vss_clkgen 0.6

* phases and predrivers, up to 350 um of 4 um met3
Rpha pha_clkgen PHA 4
Rphb phb_clkgen PHB 4
Rdpha dpha_clkgen DPHA 4
Rdphb dphb_clkgen DPHB 4
Rdrive1 drive1_clkgen DRIVE1 4
Rdrive2 drive2_clkgen DRIVE2 4
Rdrive3 drive3_clkgen DRIVE3 4
Rdrive4 drive4_clkgen DRIVE4 4
Rdrive5 drive5_clkgen DRIVE5 4
Rdrive6 drive6_clkgen DRIVE6 4
Cpha PHA VSS 100f
Cphb PHB VSS 100f
Cdpha DPHA VSS 100f
Cdphb DPHB VSS 100f
Cdrive1 DRIVE1 VSS 100f
Cdrive2 DRIVE2 VSS 100f
Cdrive3 DRIVE3 VSS 100f
Cdrive4 DRIVE4 VSS 100f
Cdrive5 DRIVE5 VSS 100f
Cdrive6 DRIVE6 VSS 100f

* OUT from stage 6 to the divider, the sink and the pin, 100 um of 4 um met3
Rout_pump out_pump OUT 1.2
Rout_calload OUT out_calload 1.2
Cwire_out OUT VSS 30f

* signal nets, 1 um met2
Rfb FB fb_comparator 10
Rstrobe STROBE strobe_comparator 40
Rabove ABOVE above_clkgen 40
Cwire_fb FB VSS 10f
Cwire_ref REF VSS 30f
Cwire_strobe STROBE VSS 30f
Cwire_above ABOVE VSS 30f
Cwire_cal_load CAL_LOAD VSS 20f

.ends filkor_top

* Filkor top level
.subckt filkor_top VDD VSS CLK EN REF TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 OUT PUMP_ON CAL_LOAD ABOVE

xclkgen VDD VSS CLK EN ABOVE PHA PHB DPHA DPHB P1 P2 P3 P4 P5 P6 STROBE PUMP_ON filkor_clkgen
xpump VDD VSS PHA PHB DPHA DPHB P1 P2 P3 P4 P5 P6 CODE0 CODE1 OUT filkor_pump
xdivider OUT FB TRIM0 TRIM1 TRIM2 TRIM3 VSS filkor_divider
xcomparator VDD VSS FB REF STROBE ABOVE filkor_comparator
xcalload VDD VSS CAL_LOAD OUT filkor_calload

* wiring between the blocks, estimated
Cwire_out OUT VSS 50f
Cwire_fb FB VSS 10f
Cwire_ref REF VSS 30f
Cwire_strobe STROBE VSS 30f
Cwire_above ABOVE VSS 30f
Cwire_cal_load CAL_LOAD VSS 20f

.ends filkor_top

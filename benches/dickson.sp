Filkor L-type pump against a pMOS Dickson pump, unregulated
.include benches/fixture.spice
.param code=2 trim=8 enable_time=0.5u disable_time=1 reenable_time=2

* L-type pump with its clock generator, gate held open
Xclkgen VDD 0 CLK EN ABOVE PHA PHB DPHA DPHB DRIVE1 DRIVE2 DRIVE3 DRIVE4 DRIVE5 DRIVE6 STROBE PUMP_ON filkor_clkgen
Xpump VDD 0 PHA PHB DPHA DPHB DRIVE1 DRIVE2 DRIVE3 DRIVE4 DRIVE5 DRIVE6 CODE0 CODE1 OUT filkor_pump
Xdivider OUT FB TRIM0 TRIM1 TRIM2 TRIM3 0 filkor_divider
Rabove ABOVE 0 1k
Cstrobe STROBE 0 100f

* Dickson pump with its own clock generator, same capacitors, drive and load
Xclkgen_dickson VDD 0 CLK EN ABOVE PHA_D PHB_D DPHA_D DPHB_D DRIVE1_D DRIVE2_D DRIVE3_D DRIVE4_D DRIVE5_D DRIVE6_D STROBE_D PUMP_ON_D filkor_clkgen
Xdickson VDD 0 DRIVE1_D DRIVE2_D DRIVE3_D DRIVE4_D DRIVE5_D DRIVE6_D OUT_D filkor_dickson
Xdivider_dickson OUT_D FB_D TRIM0 TRIM1 TRIM2 TRIM3 0 filkor_divider
Cstrobe_d STROBE_D 0 100f
Cpump_on_d PUMP_ON_D 0 20f
Cphases_d PHA_D 0 0.5p
Cphases_d2 PHB_D 0 0.5p
Cdelayed_d DPHA_D 0 1p
Cdelayed_d2 DPHB_D 0 1p
Bload_d OUT_D 0 I = 100u * tanh(max(v(OUT_D), 0) / 50m)
Cload_d OUT_D 0 100p

.save v(OUT) v(OUT_D)
* The L-type pump is still rising at 8 us (9.2 V against 10.0 V settled), so the advantage is
* understated a little, which keeps the run short.
.tran 1n 8u

.control
run
meas tran vout_ltype AVG v(OUT) from=6u to=8u
meas tran vout_dickson AVG v(OUT_D) from=6u to=8u
let advantage = vout_ltype - vout_dickson
echo "vout_ltype_v = $&vout_ltype"
echo "vout_dickson_v = $&vout_dickson"
echo "advantage_v = $&advantage"
.endc
.end

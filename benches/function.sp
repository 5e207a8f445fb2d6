Filkor whole circuit at the nominal trim and C_LK codes
.include analog/filkor_top.spice
.include benches/fixture.spice
.param code=2 trim=8 enable_time=0.5u disable_time=1 reenable_time=2

Xfilkor VDD 0 CLK EN REF TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 OUT PUMP_ON CAL_LOAD ABOVE filkor_top

.save v(OUT) v(EN)
.tran 1n 7.5u

.control
run
meas tran vout_mean AVG v(OUT) from=5.5u to=7.5u
if vout_mean > 0
  echo "vout_mean_v = $&vout_mean"
end
.endc
.end

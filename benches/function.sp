Filkor whole circuit at the nominal trim and C_LK codes
.include analog/filkor_top.spice
.include benches/fixture.spice
.param code=2 trim=8 enable_time=0.1u disable_time=1 reenable_time=2

Xfilkor VDD 0 CLK EN REF TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 OUT PUMP_ON CAL_LOAD ABOVE filkor_top

* Chain started near regulation at 7.0 V, as the command benches start theirs (REGULATED_START
* in benches/pumpbench.py: node = VDD + fraction x (OUT - VDD)); start-up has its own row.
.ic v(OUT)=7.0 v(xfilkor.xpump.n1)={vdd - 0.164 * (7.0 - vdd)} v(xfilkor.xpump.n2)={vdd + 0.162 * (7.0 - vdd)}
.ic v(xfilkor.xpump.n3)={vdd + 0.180 * (7.0 - vdd)} v(xfilkor.xpump.n4)={vdd + 0.508 * (7.0 - vdd)}
.ic v(xfilkor.xpump.n5)={vdd + 0.529 * (7.0 - vdd)} v(xfilkor.xpump.n6)={vdd + 0.831 * (7.0 - vdd)}
.ic v(xfilkor.xpump.m4)={vdd + 0.070 * (7.0 - vdd)} v(xfilkor.xpump.m5)={vdd + 0.080 * (7.0 - vdd)}
.ic v(xfilkor.xpump.m6)={vdd + 0.227 * (7.0 - vdd)}

.save v(OUT) v(EN)
.tran 2n 3u 0 1n

.control
run
meas tran vout_mean AVG v(OUT) from=1u to=3u
if vout_mean > 0
  echo "vout_mean_v = $&vout_mean"
end
.endc
.end

Filkor transfer-switch gates and leak nodes from EN through start-up, every C_LK code
.include analog/filkor_top.spice
.include benches/fixture.spice
.param code=0 trim=8 enable_time=0.2u disable_time=1 reenable_time=2

Xfilkor VDD 0 CLK EN REF TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 OUT PUMP_ON filkor_top

.save v(VDD) v(OUT) v(xfilkor.dpha) v(xfilkor.dphb)
.save v(xfilkor.xpump.xsin.gt) v(xfilkor.xpump.gate1) v(xfilkor.xpump.gate2) v(xfilkor.xpump.gate3)
.save v(xfilkor.xpump.gate4) v(xfilkor.xpump.gate5) v(xfilkor.xpump.gate_out)
.save v(xfilkor.xpump.xsin.d) v(xfilkor.xpump.xs1.d) v(xfilkor.xpump.xs1.d0) v(xfilkor.xpump.xs1.d1)
.save v(xfilkor.xpump.xs2.d) v(xfilkor.xpump.xs2.d0) v(xfilkor.xpump.xs2.d1)
.save v(xfilkor.xpump.xs3.d) v(xfilkor.xpump.xs3.d0) v(xfilkor.xpump.xs3.d1)
.save v(xfilkor.xpump.xs4.d) v(xfilkor.xpump.xs4.d0) v(xfilkor.xpump.xs4.d1)
.save v(xfilkor.xpump.xs5.d) v(xfilkor.xpump.xs5.d0) v(xfilkor.xpump.xs5.d1)
.save v(xfilkor.xpump.xsout.d) v(xfilkor.xpump.xsout.d0) v(xfilkor.xpump.xsout.d1)

.control
* The window ends 2.5 us after EN. The last 0.5 us is reported on its own, so a window
* that closes before the dips have ended shows up as a late minimum near the total one.
let enable_at = 0.2e-6
let tend = 2.7e-6
let tlate = tend - 0.5e-6
let gtworst = 100
let dworst = 100
let gtlate = 100
let dlate = 100
let holdworst = 0
let code = 0
while code < 4
  alterparam code = $&code
  reset
  tran 1n $&tend
  let half = mean(v(VDD)) / 2

  * least gate level
  let gtmin = 100
  foreach node xfilkor.xpump.xsin.gt xfilkor.xpump.gate1 xfilkor.xpump.gate2 xfilkor.xpump.gate3 xfilkor.xpump.gate4 xfilkor.xpump.gate5 xfilkor.xpump.gate_out
    meas tran low min v($node) from=$&enable_at to=$&tend
    meas tran lowlate min v($node) from=$&tlate to=$&tend
    if low < gtmin
      let gtmin = low
    end
    if lowlate < gtlate
      let gtlate = lowlate
    end
  end

  * least leak node level
  let dmin = 100
  foreach node xfilkor.xpump.xsin.d xfilkor.xpump.xs1.d xfilkor.xpump.xs1.d0 xfilkor.xpump.xs1.d1 xfilkor.xpump.xs2.d xfilkor.xpump.xs2.d0 xfilkor.xpump.xs2.d1 xfilkor.xpump.xs3.d xfilkor.xpump.xs3.d0 xfilkor.xpump.xs3.d1 xfilkor.xpump.xs4.d xfilkor.xpump.xs4.d0 xfilkor.xpump.xs4.d1 xfilkor.xpump.xs5.d xfilkor.xpump.xs5.d0 xfilkor.xpump.xs5.d1 xfilkor.xpump.xsout.d xfilkor.xpump.xsout.d0 xfilkor.xpump.xsout.d1
    meas tran low min v($node) from=$&enable_at to=$&tend
    meas tran lowlate min v($node) from=$&tlate to=$&tend
    if low < dmin
      let dmin = low
    end
    if lowlate < dlate
      let dlate = lowlate
    end
  end

  * leak held off after EN, until the first fall of either delayed phase
  meas tran first_a when v(xfilkor.dpha)=$&half fall=1 td=$&enable_at
  meas tran first_b when v(xfilkor.dphb)=$&half fall=1 td=$&enable_at
  let hold = first_a - enable_at
  if first_b < first_a
    let hold = first_b - enable_at
  end
  meas tran out_end find v(OUT) at=$&tend

  echo "gt_min_v_code$&code = $&gtmin"
  echo "d_min_v_code$&code = $&dmin"
  let figure = hold * 1e6
  echo "hold_us_code$&code = $&figure"
  echo "out_end_v_code$&code = $&out_end"
  if gtmin < gtworst
    let gtworst = gtmin
  end
  if dmin < dworst
    let dworst = dmin
  end
  if hold > holdworst
    let holdworst = hold
  end
  let code = code + 1
end

echo "gt_min_v = $&gtworst"
echo "d_min_v = $&dworst"
echo "gt_min_late_v = $&gtlate"
echo "d_min_late_v = $&dlate"
let figure = holdworst * 1e6
echo "hold_us = $&figure"
.endc
.end

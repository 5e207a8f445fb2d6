* Filkor divider, tap error after a step on OUT

* supply, strobe and reference
VDD VDD 0 {vdd}
VSTB STBS 0 PULSE(0 {vdd} 10n 0.5n 0.5n 14.5n 50n)
RSTB STBS STROBE 200
VREF REFS 0 1.2
RREF REFS REF 1k
CREF REF 0 5p

* OUT steps by 0.2 V, 10 ns before the third strobe
VOUT OUTS 0 PWL(0 7.0 99n 7.0 100n 7.2)
ROUT OUTS OUT 10

* trim code, set in the loop below
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 {vdd}

XDIV OUT FB TRIM0 TRIM1 TRIM2 TRIM3 0 filkor_divider
XCMP VDD 0 FB REF STROBE ABOVE filkor_comparator
CLOAD ABOVE 0 20f

.options reltol=1e-5 vntol=1e-8 abstol=1e-14 noinit
.save v(out) v(fb) v(ref) v(strobe) v(vdd)

.control
op
set high = "$&v(vdd)"
set worst_mv = 0
set fb_dip_mv = 0
set ref_dip_mv = 0
set out_previous = 0
set step_min_mv = 1000
set step_max_mv = -1000

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8)
  let level0 = bit0 * $high
  let level1 = bit1 * $high
  let level2 = bit2 * $high
  let level3 = bit3 * $high
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3

  * static ratio and the regulated OUT
  op
  let ratio = v(fb) / v(out)
  let out_regulated = 1.2 / ratio
  echo "ratio_code$code = $&ratio"
  echo "out_v_code$code = $&out_regulated"
  set ratio = "$&ratio"
  if $code > 0
    let step_mv = (out_regulated - $out_previous) * 1000
    let step_min = min($step_min_mv, step_mv)
    let step_max = max($step_max_mv, step_mv)
    set step_min_mv = "$&step_min"
    set step_max_mv = "$&step_max"
  end
  set out_previous = "$&out_regulated"

  * tap error at the strobe after the step
  tran 20p 125n
  let half = $high / 2
  meas tran strobe_up when v(strobe)=$&half rise=3
  meas tran fb_strobe find v(fb) when v(strobe)=$&half rise=3
  meas tran out_strobe find v(out) when v(strobe)=$&half rise=3
  let error_mv = (fb_strobe - $ratio * out_strobe) * 1000
  echo "tap_error_mv_code$code = $&error_mv"
  if abs(error_mv) > abs($worst_mv)
    set worst_mv = "$&error_mv"
  end

  * kickback in the first 3 ns of evaluation
  let fb_error = v(fb) - $ratio * v(out)
  meas tran fb_min min fb_error from=$&strobe_up to=113n
  meas tran ref_min min v(ref) from=$&strobe_up to=113n
  let dip = min($fb_dip_mv, fb_min * 1000 - error_mv)
  let ref_dip = min($ref_dip_mv, (ref_min - 1.2) * 1000)
  set fb_dip_mv = "$&dip"
  set ref_dip_mv = "$&ref_dip"
end

echo "tap_error_worst_mv = $worst_mv"
echo "fb_kickback_mv = $fb_dip_mv"
echo "ref_kickback_mv = $ref_dip_mv"
echo "trim_step_min_mv = $step_min_mv"
echo "trim_step_max_mv = $step_max_mv"
.endc

.end

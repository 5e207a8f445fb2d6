filkor_pump free-running with the rated load at every C_LK code

.include benches/pump_drive.spice
.save v(VDD) i(VDD) v(OUT) i(VLOAD) v(xdut.n1)

.control
let worst = 100
let n1worst = 100
let qworst = 0
let code = 0
while code < 4
  alterparam code = $&code
  reset
  tran 0.5n 20u

  * settled output, last microsecond
  let tend = 20e-6
  let tlast = tend - 1u
  meas tran vout avg v(OUT) from=$&tlast to=$&tend
  meas tran iload avg i(VLOAD) from=$&tlast to=$&tend

  * node 1 high level, while PHB is high in the last cycle
  let ta = tend - 50n + 30n
  let tb = tend - 50n + 45n
  meas tran n1high avg v(xdut.n1) from=$&ta to=$&tb

  * Charge pushed back into VDD, which feeds only the pump here. A sourcing supply reads
  * negative, so the positive part is reverse charge through the input switch.
  let back = i(VDD) * (i(VDD) gt 0) * (time ge tlast)
  let charge = integ(back)
  let qrev = vecmax(charge) / 20 * 1e12

  echo "vout_v_code$&code = $&vout"
  echo "node1_high_v_code$&code = $&n1high"
  echo "reverse_charge_pc_code$&code = $&qrev"
  if vout < worst
    let worst = vout
  end
  if n1high < n1worst
    let n1worst = n1high
  end
  if qrev > qworst
    let qworst = qrev
  end
  let code = code + 1
end
echo "vout_v = $&worst"
echo "node1_high_v = $&n1worst"
echo "reverse_charge_pc = $&qworst"
.endc
.end

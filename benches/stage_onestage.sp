filkor_pump gate stress at every C_LK code, OUT clamped at 7.0 V

.include benches/pump_drive.spice

* The clamp holds OUT at 7.0 V, so every cycle runs as an enabled cycle in regulation.
VCLAMP OUT clamp 0
BCLAMP clamp 0 I=0.02*max(v(clamp)-6.98,0)
.save v(VDD) v(OUT) i(VLOAD) i(VCLAMP) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6)
.save v(xdut.xsin.gt) v(xdut.gate1) v(xdut.gate2) v(xdut.gate3) v(xdut.gate4) v(xdut.gate5) v(xdut.gate_out)
.save v(xdut.xsin.d) v(xdut.xs1.d) v(xdut.xs1.d0) v(xdut.xs1.d1) v(xdut.xs2.d) v(xdut.xs2.d0) v(xdut.xs2.d1) v(xdut.xs3.d) v(xdut.xs3.d0) v(xdut.xs3.d1)
.save v(xdut.xs4.d) v(xdut.xs4.d0) v(xdut.xs4.d1) v(xdut.xs5.d) v(xdut.xs5.d0) v(xdut.xs5.d1) v(xdut.xsout.d) v(xdut.xsout.d0) v(xdut.xsout.d1)
.save v(xdut.xs3.d)

.control
let gtworst = 100
let dworst = 100
let vsgworst = 0
let code = 0
while code < 4
  alterparam code = $&code
  reset
  tran 0.5n 8u

  * charge per enabled cycle into OUT at 7.0 V, last microsecond
  let tend = 8e-6
  let tc = tend - 50n
  let tlast = tend - 1u
  meas tran iclamp avg i(VCLAMP) from=$&tlast to=$&tend
  meas tran iload avg i(VLOAD) from=$&tlast to=$&tend
  let qcycle = (iclamp + iload) * 50e-9 * 1e12

  * gate drop of stage 3 in the last cycle, from its peak as PHB rises to its level once DPHA is low
  let ta = tc + 26.5n
  let tm = tc + 29n
  let tb = tc + 34n
  meas tran gtbefore max v(xdut.gate3) from=$&ta to=$&tm
  meas tran gtafter find v(xdut.gate3) at=$&tb
  meas tran dlevel find v(xdut.xs3.d) at=$&tb
  let drop = gtbefore - gtafter
  let vsup = mean(v(VDD))
  let vtn = vsup - dlevel

  * Bank of 180 fF plus 10 fF (CODE0) and 20 fF (CODE1), against a gate of 0.38 pF. The 0.14 pF
  * gate capacitor takes its own VDD step from GT, so it is added to the leak charge.
  let codebit1 = floor(code / 2)
  let codebit0 = code - 2 * codebit1
  let clk = 180e-15 + 10e-15 * codebit0 + 20e-15 * codebit1
  let eq1 = (clk * (2 * vsup - vtn) + 0.14e-12 * vsup) / 0.38e-12

  * lowest gate and leak nodes and largest Vsg from the clock start, start-up included
  let gtmin = 100
  foreach node xdut.xsin.gt xdut.gate1 xdut.gate2 xdut.gate3 xdut.gate4 xdut.gate5 xdut.gate_out
    meas tran low min v($node) from=100n to=$&tend
    if low < gtmin
      let gtmin = low
    end
  end
  let dmin = 100
  foreach node xdut.xsin.d xdut.xs1.d xdut.xs1.d0 xdut.xs1.d1 xdut.xs2.d xdut.xs2.d0 xdut.xs2.d1 xdut.xs3.d xdut.xs3.d0 xdut.xs3.d1 xdut.xs4.d xdut.xs4.d0 xdut.xs4.d1 xdut.xs5.d xdut.xs5.d0 xdut.xs5.d1 xdut.xsout.d xdut.xsout.d0 xdut.xsout.d1
    meas tran low min v($node) from=100n to=$&tend
    if low < dmin
      let dmin = low
    end
  end
  let vsgmax = 0
  let vsg = vecmax(((v(VDD) - v(xdut.xsin.gt)) * (time ge 100n)))
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax(((v(xdut.n1) - v(xdut.xsin.gt)) * (time ge 100n)))
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax(((v(xdut.n1) - v(xdut.gate1)) * (time ge 100n)))
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax(((v(xdut.n2) - v(xdut.gate1)) * (time ge 100n)))
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax(((v(xdut.n2) - v(xdut.gate2)) * (time ge 100n)))
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax(((v(xdut.n3) - v(xdut.gate2)) * (time ge 100n)))
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax(((v(xdut.n3) - v(xdut.gate3)) * (time ge 100n)))
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax(((v(xdut.n4) - v(xdut.gate3)) * (time ge 100n)))
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax(((v(xdut.n4) - v(xdut.gate4)) * (time ge 100n)))
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax(((v(xdut.n5) - v(xdut.gate4)) * (time ge 100n)))
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax(((v(xdut.n5) - v(xdut.gate5)) * (time ge 100n)))
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax(((v(xdut.n6) - v(xdut.gate5)) * (time ge 100n)))
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax(((v(xdut.n6) - v(xdut.gate_out)) * (time ge 100n)))
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax(((v(OUT) - v(xdut.gate_out)) * (time ge 100n)))
  if vsg > vsgmax
    let vsgmax = vsg
  end

  echo "gt_min_v_code$&code = $&gtmin"
  echo "d_min_v_code$&code = $&dmin"
  echo "vsg_max_v_code$&code = $&vsgmax"
  echo "drop_stage3_v_code$&code = $&drop"
  echo "drop_eq1_v_code$&code = $&eq1"
  echo "charge_pc_code$&code = $&qcycle"
  if gtmin < gtworst
    let gtworst = gtmin
  end
  if dmin < dworst
    let dworst = dmin
  end
  if vsgmax > vsgworst
    let vsgworst = vsgmax
  end
  let code = code + 1
end
echo "gt_min_v = $&gtworst"
echo "d_min_v = $&dworst"
echo "vsg_max_v = $&vsgworst"
.endc
.end

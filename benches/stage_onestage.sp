filkor_pump charge per enabled cycle and gate drop at every C_LK code, OUT clamped at 7.0 V

.include benches/pump_drive.spice

* The clamp holds OUT at 7.0 V, so every cycle runs as an enabled cycle in regulation.
VCLAMP OUT clamp 0
BCLAMP clamp 0 I=0.02*max(v(clamp)-6.98,0)

* Chain started near its level at 7 V, so 3 us settle every code to within 0.05 pC.
.ic v(OUT)=7 v(xdut.n1)={vdd+0.79*(7-vdd)/5.2} v(xdut.n2)={vdd+1.79*(7-vdd)/5.2} v(xdut.n3)={vdd+2.79*(7-vdd)/5.2}
+ v(xdut.n4)={vdd+3.79*(7-vdd)/5.2} v(xdut.n5)={vdd+4.79*(7-vdd)/5.2} v(xdut.n6)={vdd+5.79*(7-vdd)/5.2}
+ v(xdut.m4)={(vdd+3.79*(7-vdd)/5.2+vdd/2)/2} v(xdut.m5)={(vdd+4.79*(7-vdd)/5.2+vdd/2)/2}
+ v(xdut.m6)={(vdd+5.79*(7-vdd)/5.2+vdd/2)/2}

.save v(VDD) i(VDD) v(OUT) i(VLOAD) i(VCLAMP) v(xdut.gate3) v(xdut.xs3.d)
.save v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6)
.save v(xdut.xsin.gt) v(xdut.gate1) v(xdut.gate2) v(xdut.gate4) v(xdut.gate5) v(xdut.gate_out)

.control
let best = -1
let qbest = 0
let qreset = 0
let vsgworst = 0
let n1worst = 100
let code = 0
while code < 4
  alterparam code = $&code
  reset
  tran 0.5n 3u

  * charge per enabled cycle into OUT at 7.0 V over the last microsecond, divider included
  let tend = 3e-6
  let tc = tend - 50n
  let tlast = tend - 1u
  meas tran iclamp avg i(VCLAMP) from=$&tlast to=$&tend
  meas tran iload avg i(VLOAD) from=$&tlast to=$&tend
  meas tran vout avg v(OUT) from=$&tlast to=$&tend
  let qcycle = (iclamp + iload + vout / 2e6) * 50e-9 * 1e12

  * Gate drop of stage 3 at turn-on in the last cycle, from its peak as PHB rises to its level
  * once DPHA is low. The leak takes its charge in two steps, C_LK (VDD - VTN) as PHB joins the
  * reset node D to the gate and C_LK VDD as DPHA falls.
  let ta = tc + 26.5n
  let tm = tc + 29n
  let tb = tc + 34n
  meas tran gtbefore max v(xdut.gate3) from=$&ta to=$&tm
  meas tran gtafter find v(xdut.gate3) at=$&tb
  meas tran dlevel find v(xdut.xs3.d) at=$&tb
  let drop = gtbefore - gtafter
  let vsup = mean(v(VDD))
  let vtn = vsup - dlevel
  let codebit1 = floor(code / 2)
  let codebit0 = code - 2 * codebit1
  * units of the bank: six always on, three for CODE0 and fifteen for CODE1
  let clk = (6 + 3 * codebit0 + 15 * codebit1) * 20.5e-15
  * equation 1 with a 0.2 pF gate node (M1, M3, the clamp diode and the leak drains)
  let eq1 = clk * (2 * vsup - vtn) / 0.2e-12

  * node 1 high level while PHB is high and node 1 hands its charge on
  let tn1 = tc + 30n
  let tn2 = tc + 45n
  meas tran n1high avg v(xdut.n1) from=$&tn1 to=$&tn2

  * largest source-gate voltage of any transfer switch over the settled run
  let settled = time ge 1u
  let vsgmax = vecmax((v(VDD) - v(xdut.xsin.gt)) * settled)
  let vsg = vecmax((v(xdut.n1) - v(xdut.xsin.gt)) * settled)
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax((v(xdut.n2) - v(xdut.gate1)) * settled)
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax((v(xdut.n3) - v(xdut.gate2)) * settled)
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax((v(xdut.n4) - v(xdut.gate3)) * settled)
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax((v(xdut.n5) - v(xdut.gate4)) * settled)
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax((v(xdut.n6) - v(xdut.gate5)) * settled)
  if vsg > vsgmax
    let vsgmax = vsg
  end
  let vsg = vecmax((v(OUT) - v(xdut.gate_out)) * settled)
  if vsg > vsgmax
    let vsgmax = vsg
  end

  echo "charge_pc_code$&code = $&qcycle"
  echo "drop_stage3_v_code$&code = $&drop"
  echo "drop_eq1_v_code$&code = $&eq1"
  echo "vsg_max_v_code$&code = $&vsgmax"
  echo "node1_high_v_code$&code = $&n1high"
  if n1high < n1worst
    let n1worst = n1high
  end
  * CODE 0 is the reset code, the best at slow -40 C
  if code = 0
    let qreset = qcycle
  end
  if qcycle > qbest
    let qbest = qcycle
    let best = code
  end
  if vsgmax > vsgworst
    let vsgworst = vsgmax
  end
  let code = code + 1
end
echo "charge_reset_pc = $&qreset"
echo "best_code = $&best"
echo "charge_best_pc = $&qbest"
echo "vsg_max_v = $&vsgworst"
echo "node1_high_v = $&n1worst"
.endc
.end

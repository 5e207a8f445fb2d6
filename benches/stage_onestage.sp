filkor_pump stage stress at every C_LK code, OUT held at 7.0 V

.param code=3
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)}
.param t0=100n

* supply and code pins
VDD VDD 0 {vdd}
VC0 CODE0 0 {vdd*bit0}
VC1 CODE1 0 {vdd*bit1}

* logic phases through 100 Ohm
VPHA pha_s 0 PULSE(0 {vdd} {t0+1n} 1n 1n 21n 50n)
VPHB phb_s 0 PULSE(0 {vdd} {t0+26n} 1n 1n 21n 50n)
VDPHA dpha_s 0 PULSE({vdd} 0 {t0+28.5n} 1n 1n 18.5n 50n)
VDPHB dphb_s 0 PULSE({vdd} 0 {t0+3.5n} 1n 1n 18.5n 50n)
RPHA pha_s PHA 100
RPHB phb_s PHB 100
RDPHA dpha_s DPHA 100
RDPHB dphb_s DPHB 100

* capacitor drivers through 10 Ohm
VPA pa_s 0 PULSE(0 {vdd} {t0+0.75n} 1.5n 1.5n 20.5n 50n)
VPB pb_s 0 PULSE(0 {vdd} {t0+25.75n} 1.5n 1.5n 20.5n 50n)
RP1 pb_s P1 10
RP2 pa_s P2 10
RP3 pb_s P3 10
RP4 pa_s P4 10
RP5 pb_s P5 10
RP6 pa_s P6 10

Xdut VDD 0 PHA PHB DPHA DPHB P1 P2 P3 P4 P5 P6 CODE0 CODE1 OUT filkor_pump

* OUT held at the regulated level, so every cycle is an enabled one
VOUT out_s 0 7.0
ROUT out_s OUT 100

.save v(VDD) v(PHA) v(PHB) v(DPHA) v(DPHB) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(OUT) i(VOUT)
.save v(xdut.xsin.gt) v(xdut.xs1.gt) v(xdut.xs2.gt) v(xdut.xs3.gt) v(xdut.xs4.gt) v(xdut.xs5.gt) v(xdut.xsout.gt)
.save v(xdut.xsin.d) v(xdut.xs1.d) v(xdut.xs2.d) v(xdut.xs3.d) v(xdut.xs4.d) v(xdut.xs5.d) v(xdut.xsout.d)
.save v(xdut.xsin.d0) v(xdut.xs1.d0) v(xdut.xs2.d0) v(xdut.xs3.d0) v(xdut.xs4.d0) v(xdut.xs5.d0) v(xdut.xsout.d0)
.save v(xdut.xsin.d1) v(xdut.xs1.d1) v(xdut.xs2.d1) v(xdut.xs3.d1) v(xdut.xs4.d1) v(xdut.xs5.d1) v(xdut.xsout.d1)

.control
let code = 0
while code < 4
  alterparam code = $&code
  reset
  tran 0.5n 3u 1u
  let tend = 3u
  let tc = tend - 100n
  set stages = ( sin s1 s2 s3 s4 s5 sout )
  set lows = ( VDD xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.n5 xdut.n6 )
  set highs = ( xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.n5 xdut.n6 out )
  let gtmin = 100
  let dmin = 100
  let vsgmax = -100
  let vsgmid = 0
  let k = 0
  foreach st $stages
    let gtv = v(xdut.x{$st}.gt)
    let lo = v($lows[$&k])
    let hi = v($highs[$&k])
    let vsg = lo - gtv
    let vsgh = hi - gtv
    if vecmin(gtv) < gtmin
      let gtmin = vecmin(gtv)
    end
    foreach dn d d0 d1
      let dv = v(xdut.x{$st}.{$dn})
      if vecmin(dv) < dmin
        let dmin = vecmin(dv)
      end
    end
    if vecmax(vsg) > vsgmax
      let vsgmax = vecmax(vsg)
    end
    if vecmax(vsgh) > vsgmax
      let vsgmax = vecmax(vsgh)
    end
    if k = 3
      let vsgmid = vecmax(vsg)
    end
    let k = k + 1
  end

  * gate drop of stage 3 in the last cycle: before PHB rises, and once DPHA has settled low
  let gtb = 0
  let gta = 0
  let dpl = 0
  meas tran gtb find v(xdut.xs3.gt) at=$&tc+25.8e-9
  meas tran gta find v(xdut.xs3.gt) at=$&tc+32e-9
  meas tran dpl find v(xdut.xs3.d) at=$&tc+32e-9
  let drop = gtb - gta
  let clk = 40e-15*(1+code)
  let vsup = vecmax(v(VDD))
  let vtn = vsup - dpl
  let eq1 = (2*vsup - vtn)*clk/0.2e-12

  * charge per cycle into OUT
  meas tran iout avg i(VOUT) from=2u to=3u
  let qpc = -iout*50e-9*1e12

  echo "gt_min_v_code$&code = $&gtmin"
  echo "d_min_v_code$&code = $&dmin"
  echo "vsg_max_v_code$&code = $&vsgmax"
  echo "vsg_stage3_v_code$&code = $&vsgmid"
  echo "drop_stage3_v_code$&code = $&drop"
  echo "drop_eq1_v_code$&code = $&eq1"
  echo "charge_pc_code$&code = $&qpc"
  let code = code + 1
end
.endc
.end

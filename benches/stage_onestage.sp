filkor_pump gate stress at every C_LK code, OUT clamped at 7.0 V

.param code=3
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)}
.param t0=100n

* supply and code pins
VDD VDD 0 {vdd}
VC0 CODE0 0 {vdd*bit0}
VC1 CODE1 0 {vdd*bit1}

* logic phases through 100 Ohm, clock stopped until t0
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

* 100 uA cascoded mirror sink, which stops at 0 V, plus the divider and 100 pF
CL OUT 0 100p
RDIV OUT 0 2Meg
VBIAS bias 0 5
IREF bias ref 100u
XMREF ref ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSINK sink ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Bench sink only. The cascodes sit on their own sources, so no drain current leaks to the substrate.
VCAS cas 0 2.5
VCAS2 cas2 0 4.5
VCAS3 cas3 0 6.5
XMCAS stack cas sink sink sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCAS2 stack2 cas2 stack stack sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCAS3 load cas3 stack2 stack2 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
VLOAD OUT load 0

* The clamp holds OUT at 7.0 V, so every cycle runs as an enabled cycle in regulation.
VCLAMP OUT clamp 0
BCLAMP clamp 0 I=0.02*max(v(clamp)-6.98,0)

.save v(VDD) v(PHA) v(PHB) v(DPHA) v(DPHB) v(P1) v(P2) v(P3) v(P4) v(P5) v(P6) v(OUT) i(VLOAD) i(VCLAMP)
.save v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.m4) v(xdut.m5) v(xdut.m6) v(xdut.mo)
.save v(xdut.gate1) v(xdut.xs1.well) v(xdut.xs1.d) v(xdut.xs1.d0) v(xdut.xs1.d1)
.save v(xdut.gate2) v(xdut.xs2.well) v(xdut.xs2.d) v(xdut.xs2.d0) v(xdut.xs2.d1)
.save v(xdut.gate3) v(xdut.xs3.well) v(xdut.xs3.d) v(xdut.xs3.d0) v(xdut.xs3.d1)
.save v(xdut.gate4) v(xdut.xs4.well) v(xdut.xs4.d) v(xdut.xs4.d0) v(xdut.xs4.d1)
.save v(xdut.gate5) v(xdut.xs5.well) v(xdut.xs5.d) v(xdut.xs5.d0) v(xdut.xs5.d1)
.save v(xdut.gate_out) v(xdut.xsout.well) v(xdut.xsout.d) v(xdut.xsout.d0) v(xdut.xsout.d1)
.save v(xdut.gate_mid)
.save v(xdut.xsin.gt) v(xdut.xsin.d) v(xdut.xsin.well)
.save @m.xdut.xsin.xm1a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsin.xm1b.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
let code = 0
while code < 4
  alterparam code = $&code
  reset
  tran 0.5n 8u

  let tend = 8e-6
  let tc = tend - 50n
  let tlast = tend - 1u

  * charge per enabled cycle into OUT at 7.0 V
  let iclamp = 0
  let iload = 0
  meas tran iclamp avg i(VCLAMP) from=$&tlast to=$&tend
  meas tran iload avg i(VLOAD) from=$&tlast to=$&tend
  let qcycle = (iclamp + iload)*50e-9*1e12

  * gate drop of stage 3 in the last cycle, from its peak as PHB rises to its level once DPHA has settled low
  let gtbefore = 0
  let gtafter = 0
  let dlevel = 0
  let ta = tc + 26.5n
  let tm = tc + 29n
  let tb = tc + 34n
  meas tran gtbefore max v(xdut.gate3) from=$&ta to=$&tm
  meas tran gtafter find v(xdut.gate3) at=$&tb
  meas tran dlevel find v(xdut.xs3.d) at=$&tb
  let drop = gtbefore - gtafter
  let vsup = mean(v(VDD))
  let vtn = vsup - dlevel
  let qleak = 40e-15*(1+code)*(2*vsup - vtn)
  let eq1 = qleak/0.2e-12
  let cgeff = qleak/drop*1e12

  * stress from the clock start on, start-up included
  let gtmin = 100
  let dmin = 100
  let vsgmax = 0
  let margin = 100
  let tw = time ge 100e-9
  let tmpv = v(xdut.gate1)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < gtmin
    let gtmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xs1.d)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xs1.d0)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xs1.d1)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = (v(xdut.n1)-v(xdut.gate1))*tw
  if vecmax(tmpv) > vsgmax
    let vsgmax = vecmax(tmpv)
  end
  let tmpv = (v(xdut.n2)-v(xdut.gate1))*tw
  if vecmax(tmpv) > vsgmax
    let vsgmax = vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n1)-v(xdut.gate1))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n2)-v(xdut.gate1))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n2)-v(xdut.n1))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.xs1.well)-v(xdut.n1))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.xs1.well)-v(xdut.n2))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.gate1)-v(PHB))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.gate1)-v(xdut.xs1.d))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = v(xdut.gate2)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < gtmin
    let gtmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xs2.d)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xs2.d0)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xs2.d1)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = (v(xdut.n2)-v(xdut.gate2))*tw
  if vecmax(tmpv) > vsgmax
    let vsgmax = vecmax(tmpv)
  end
  let tmpv = (v(xdut.n3)-v(xdut.gate2))*tw
  if vecmax(tmpv) > vsgmax
    let vsgmax = vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n2)-v(xdut.gate2))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n3)-v(xdut.gate2))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n3)-v(xdut.n2))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.xs2.well)-v(xdut.n2))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.xs2.well)-v(xdut.n3))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.gate2)-v(PHA))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.gate2)-v(xdut.xs2.d))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = v(xdut.gate3)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < gtmin
    let gtmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xs3.d)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xs3.d0)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xs3.d1)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = (v(xdut.n3)-v(xdut.gate3))*tw
  if vecmax(tmpv) > vsgmax
    let vsgmax = vecmax(tmpv)
  end
  let tmpv = (v(xdut.n4)-v(xdut.gate3))*tw
  if vecmax(tmpv) > vsgmax
    let vsgmax = vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n3)-v(xdut.gate3))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n4)-v(xdut.gate3))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n4)-v(xdut.n3))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.xs3.well)-v(xdut.n3))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.xs3.well)-v(xdut.n4))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.gate3)-v(PHB))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.gate3)-v(xdut.xs3.d))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = v(xdut.gate4)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < gtmin
    let gtmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xs4.d)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xs4.d0)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xs4.d1)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = (v(xdut.n4)-v(xdut.gate4))*tw
  if vecmax(tmpv) > vsgmax
    let vsgmax = vecmax(tmpv)
  end
  let tmpv = (v(xdut.n5)-v(xdut.gate4))*tw
  if vecmax(tmpv) > vsgmax
    let vsgmax = vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n4)-v(xdut.gate4))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n5)-v(xdut.gate4))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n5)-v(xdut.n4))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.xs4.well)-v(xdut.n4))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.xs4.well)-v(xdut.n5))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.gate4)-v(PHA))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.gate4)-v(xdut.xs4.d))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = v(xdut.gate5)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < gtmin
    let gtmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xs5.d)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xs5.d0)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xs5.d1)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = (v(xdut.n5)-v(xdut.gate5))*tw
  if vecmax(tmpv) > vsgmax
    let vsgmax = vecmax(tmpv)
  end
  let tmpv = (v(xdut.n6)-v(xdut.gate5))*tw
  if vecmax(tmpv) > vsgmax
    let vsgmax = vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n5)-v(xdut.gate5))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n6)-v(xdut.gate5))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n6)-v(xdut.n5))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.xs5.well)-v(xdut.n5))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.xs5.well)-v(xdut.n6))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.gate5)-v(PHB))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.gate5)-v(xdut.xs5.d))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = v(xdut.gate_out)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < gtmin
    let gtmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xsout.d)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xsout.d0)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xsout.d1)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = (v(xdut.n6)-v(xdut.gate_out))*tw
  if vecmax(tmpv) > vsgmax
    let vsgmax = vecmax(tmpv)
  end
  let tmpv = (v(OUT)-v(xdut.gate_out))*tw
  if vecmax(tmpv) > vsgmax
    let vsgmax = vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n6)-v(xdut.gate_out))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(OUT)-v(xdut.gate_out))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(OUT)-v(xdut.n6))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.xsout.well)-v(xdut.n6))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.xsout.well)-v(OUT))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.gate_out)-v(PHA))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.gate_out)-v(xdut.xsout.d))*tw
  if 10.5 - vecmax(tmpv) < margin
    let margin = 10.5 - vecmax(tmpv)
  end
  let tmpv = v(xdut.xsin.gt)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < gtmin
    let gtmin = vecmin(tmpv)
  end
  let tmpv = v(xdut.xsin.d)
  let tmpv = tmpv*tw + 100*(1-tw)
  if vecmin(tmpv) < dmin
    let dmin = vecmin(tmpv)
  end
  let tmpv = abs(v(VDD)-v(xdut.xsin.gt))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n1)-v(xdut.xsin.gt))*tw
  if 5.5 - vecmax(tmpv) < margin
    let margin = 5.5 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n1)-v(P1))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n2)-v(P2))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n3)-v(P3))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n4)-v(xdut.m4))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.m4)-v(P4))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n5)-v(xdut.m5))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.m5)-v(P5))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.n6)-v(xdut.m6))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.m6)-v(P6))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(OUT)-v(xdut.mo))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.mo))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.gate_out)-v(xdut.gate_mid))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end
  let tmpv = abs(v(xdut.gate_mid)-v(DPHB))*tw
  if 5.0 - vecmax(tmpv) < margin
    let margin = 5.0 - vecmax(tmpv)
  end

  echo "gt_min_v_code$&code = $&gtmin"
  echo "d_min_v_code$&code = $&dmin"
  echo "vsg_max_v_code$&code = $&vsgmax"
  echo "drop_stage3_v_code$&code = $&drop"
  echo "drop_eq1_v_code$&code = $&eq1"
  echo "cg_eff_pf_code$&code = $&cgeff"
  echo "charge_pc_code$&code = $&qcycle"
  echo "rating_margin_v_code$&code = $&margin"

  let code = code + 1
end
.endc
.end

* clkgen timing testbench

Vsupply vdd 0 {vdd}
Vground vss 0 0

* clock and enable
Vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclock clock_source clk 100
Venable enable_source 0 pulse(0 {vdd} 200n 1n 1n 10u 20u)
Renable enable_source en 100

* ABOVE moves 15 ns after CLK rises, as the comparator latch would. Pump cycles start
* at the CLK falling edges (35 ns + k * 50 ns); from k = 4 the pattern enables one cycle
* in four twice, then four in a row, then one more (7 enabled cycles).
Vabove above_source 0 pwl(0 0 275n {0} 276n {vdd} 425n {vdd} 426n {0} 475n {0} 476n {vdd} 625n {vdd} 626n {0} 825n {0} 826n {vdd} 975n {vdd} 976n {0} 1025n {0} 1026n {vdd})
Rabove above_source above 1k

Xdut vdd vss clk en above pha phb dpha dphb drive1 drive2 drive3 drive4 drive5 drive6 strobe pump_on filkor_clkgen

* The pump is the load: its final drivers and plates, with OUT held at 7.0 V and CODE 1.
* It has its own supply, so the clock generator's current is measured alone.
Vpump vdd_pump 0 {vdd}
Vcode0 code0 0 {vdd}
Vcode1 code1 0 0
Xpump vdd_pump vss pha phb dpha dphb drive1 drive2 drive3 drive4 drive5 drive6 code0 code1 out_pump filkor_pump
Rhold out_pump hold_source 1
Vhold hold_source 0 7.0
* Chain started near its level at 7 V, as in the one-stage bench, so every plate carries its
* charge from the first cycle. A chain left floating would load its drivers with parasitics alone.
.ic v(xpump.n1)={vdd+0.79*(7-vdd)/5.2} v(xpump.n2)={vdd+1.79*(7-vdd)/5.2} v(xpump.n3)={vdd+2.79*(7-vdd)/5.2}
+ v(xpump.n4)={vdd+3.79*(7-vdd)/5.2} v(xpump.n5)={vdd+4.79*(7-vdd)/5.2} v(xpump.n6)={vdd+5.79*(7-vdd)/5.2}
+ v(xpump.m4)={(vdd+3.79*(7-vdd)/5.2+vdd/2)/2} v(xpump.m5)={(vdd+4.79*(7-vdd)/5.2+vdd/2)/2}
+ v(xpump.m6)={(vdd+5.79*(7-vdd)/5.2+vdd/2)/2}

* comparator and logic inputs, and the wire between the blocks
CPHA pha vss 0.1p
CPHB phb vss 0.1p
CDPHA dpha vss 0.1p
CDPHB dphb vss 0.1p
CDRIVE1 drive1 vss 0.1p
CDRIVE2 drive2 vss 0.1p
CDRIVE3 drive3 vss 0.1p
CDRIVE4 drive4 vss 0.1p
CDRIVE5 drive5 vss 0.1p
CDRIVE6 drive6 vss 0.1p
CSTROBE strobe vss 120f
CPUMPON pump_on vss 30f

.save v(clk) v(pha) v(phb) v(dpha) v(dphb) v(strobe) v(pump_on)
.save v(xpump.p1) v(xpump.p2) v(xpump.p3) v(xpump.p4) v(xpump.p5) v(xpump.p6)
.save v(vdd) i(vsupply)

.control
* Steps up to 0.1 ns give the same edges within 20 ps at a fifth of the CPU of 20 ps steps.
tran 20p 1090n 0 100p
let vd = v(vdd)[0]
let half = vd / 2
let low = 0.1 * vd
let high = 0.9 * vd

* highest and lowest output of each phase
let a1 = (v(pha) + v(xpump.p2) + abs(v(pha) - v(xpump.p2))) / 2
let a2 = (v(xpump.p4) + v(xpump.p6) + abs(v(xpump.p4) - v(xpump.p6))) / 2
let a_top = (a1 + a2 + abs(a1 - a2)) / 2
let b1 = (v(phb) + v(xpump.p1) + abs(v(phb) - v(xpump.p1))) / 2
let b2 = (v(xpump.p3) + v(xpump.p5) + abs(v(xpump.p3) - v(xpump.p5))) / 2
let b_top = (b1 + b2 + abs(b1 - b2)) / 2
let a3 = (v(pha) + v(xpump.p2) - abs(v(pha) - v(xpump.p2))) / 2
let a4 = (v(xpump.p4) + v(xpump.p6) - abs(v(xpump.p4) - v(xpump.p6))) / 2
let a_bottom = (a3 + a4 - abs(a3 - a4)) / 2
let b3 = (v(phb) + v(xpump.p1) - abs(v(phb) - v(xpump.p1))) / 2
let b4 = (v(xpump.p3) + v(xpump.p5) - abs(v(xpump.p3) - v(xpump.p5))) / 2
let b_bottom = (b3 + b4 - abs(b3 - b4)) / 2
let idle = half - (a_top + b_top + abs(a_top - b_top)) / 2
let both = (a_top + b_top - abs(a_top - b_top)) / 2

* non-overlap, every output below half supply; long stopped intervals are skipped
let gaps = vector(13)
let gaps_short = vector(13)
let k = 0
repeat 13
  let rise = k + 1
  let next = k + 2
  meas tran t_idle when idle=0 rise=$&rise
  meas tran t_busy when idle=0 fall=$&next
  let gaps[k] = t_busy - t_idle
  let gaps_short[k] = 0
  if gaps[k] lt 10n
    let gaps_short[k] = gaps[k]
  end
  let k = k + 1
end
meas tran cross_level max both

* delayed phases
let dph_fall = vector(14)
let dph_after_p = vector(14)
let dph_rise = vector(14)
let k = 0
repeat 7
  let edge = k + 1
  meas tran d1 trig v(pha) val=$&half rise=$&edge targ v(dphb) val=$&half fall=$&edge
  meas tran d2 trig v(phb) val=$&half rise=$&edge targ v(dpha) val=$&half fall=$&edge
  meas tran d3 trig a_bottom val=$&half rise=$&edge targ v(dphb) val=$&half fall=$&edge
  meas tran d4 trig b_bottom val=$&half rise=$&edge targ v(dpha) val=$&half fall=$&edge
  meas tran d5 trig v(pha) val=$&half fall=$&edge targ v(dphb) val=$&half rise=$&edge
  meas tran d6 trig v(phb) val=$&half fall=$&edge targ v(dpha) val=$&half rise=$&edge
  let dph_fall[2 * k] = d1
  let dph_fall[2 * k + 1] = d2
  let dph_after_p[2 * k] = d3
  let dph_after_p[2 * k + 1] = d4
  let dph_rise[2 * k] = d5
  let dph_rise[2 * k + 1] = d6
  let k = k + 1
end

* delayed phases while the clock is stopped, from 15 ns after the last phase
let stopped = vector(10)
meas tran stop_a min v(dpha) from=50n to=235n
meas tran stop_b min v(dphb) from=50n to=235n
let stopped[0] = stop_a
let stopped[1] = stop_b
meas tran stop_a min v(dpha) from=300n to=435n
meas tran stop_b min v(dphb) from=300n to=435n
let stopped[2] = stop_a
let stopped[3] = stop_b
meas tran stop_a min v(dpha) from=500n to=635n
meas tran stop_b min v(dphb) from=500n to=635n
let stopped[4] = stop_a
let stopped[5] = stop_b
meas tran stop_a min v(dpha) from=850n to=985n
meas tran stop_b min v(dphb) from=850n to=985n
let stopped[6] = stop_a
let stopped[7] = stop_b
meas tran stop_a min v(dpha) from=1050n to=1085n
meas tran stop_b min v(dphb) from=1050n to=1085n
let stopped[8] = stop_a
let stopped[9] = stop_b

* STROBE against CLK and against the phase-A outputs
let strobe_delay = vector(21)
let strobe_lead = vector(21)
let strobe_width = vector(21)
let k = 0
repeat 21
  let edge = k + 1
  meas tran s1 trig v(clk) val=$&half rise=$&edge targ v(strobe) val=$&half rise=$&edge
  meas tran s2 trig v(strobe) val=$&half rise=$&edge targ v(clk) val=$&half fall=$&edge
  meas tran s3 trig v(strobe) val=$&half rise=$&edge targ v(strobe) val=$&half fall=$&edge
  let strobe_delay[k] = s1
  let strobe_lead[k] = s2
  let strobe_width[k] = s3
  let k = k + 1
end
let strobe_after_a = vector(7)
let k = 0
repeat 7
  let edge = k + 1
  meas tran t_a_low when a_top=$&low fall=$&edge
  meas tran t_strobe when v(strobe)=$&half rise=1 td=$&t_a_low
  let strobe_after_a[k] = t_strobe - t_a_low
  let k = k + 1
end

* driver edges, 10 to 90 percent
let edges = vector(12)
meas tran p1_rise trig v(xpump.p1) val=$&low rise=2 targ v(xpump.p1) val=$&high rise=2
meas tran p1_fall trig v(xpump.p1) val=$&high fall=2 targ v(xpump.p1) val=$&low fall=2
let edges[0] = p1_rise
let edges[1] = p1_fall
meas tran p2_rise trig v(xpump.p2) val=$&low rise=2 targ v(xpump.p2) val=$&high rise=2
meas tran p2_fall trig v(xpump.p2) val=$&high fall=2 targ v(xpump.p2) val=$&low fall=2
let edges[2] = p2_rise
let edges[3] = p2_fall
meas tran p3_rise trig v(xpump.p3) val=$&low rise=2 targ v(xpump.p3) val=$&high rise=2
meas tran p3_fall trig v(xpump.p3) val=$&high fall=2 targ v(xpump.p3) val=$&low fall=2
let edges[4] = p3_rise
let edges[5] = p3_fall
meas tran p4_rise trig v(xpump.p4) val=$&low rise=2 targ v(xpump.p4) val=$&high rise=2
meas tran p4_fall trig v(xpump.p4) val=$&high fall=2 targ v(xpump.p4) val=$&low fall=2
let edges[6] = p4_rise
let edges[7] = p4_fall
meas tran p5_rise trig v(xpump.p5) val=$&low rise=2 targ v(xpump.p5) val=$&high rise=2
meas tran p5_fall trig v(xpump.p5) val=$&high fall=2 targ v(xpump.p5) val=$&low fall=2
let edges[8] = p5_rise
let edges[9] = p5_fall
meas tran p6_rise trig v(xpump.p6) val=$&low rise=2 targ v(xpump.p6) val=$&high rise=2
meas tran p6_fall trig v(xpump.p6) val=$&high fall=2 targ v(xpump.p6) val=$&low fall=2
let edges[10] = p6_rise
let edges[11] = p6_fall
meas tran pha_rise trig v(pha) val=$&low rise=2 targ v(pha) val=$&high rise=2
meas tran pha_fall trig v(pha) val=$&high fall=2 targ v(pha) val=$&low fall=2
meas tran dphb_fall trig v(dphb) val=$&high fall=2 targ v(dphb) val=$&low fall=2

* enabled cycles and runt pulses
let n = length(a_top)
let a_half = a_top gt half
let b_half = b_top gt half
let a_low = a_top gt 0.2 * vd
let a_high = a_top gt 0.8 * vd
let b_low = b_top gt 0.2 * vd
let b_high = b_top gt 0.8 * vd
let a_cycles = mean((a_half[1,n-1] - a_half[0,n-2]) gt 0) * (n - 1)
let b_cycles = mean((b_half[1,n-1] - b_half[0,n-2]) gt 0) * (n - 1)
let runts = abs(mean((a_low[1,n-1] - a_low[0,n-2]) gt 0) - mean((a_high[1,n-1] - a_high[0,n-2]) gt 0)) * (n - 1)
let runts = runts + abs(mean((b_low[1,n-1] - b_low[0,n-2]) gt 0) - mean((b_high[1,n-1] - b_high[0,n-2]) gt 0)) * (n - 1)
let pump_on_high = v(pump_on) gt half
meas tran pump_on_time integ pump_on_high from=0 to=1090n
let pump_on_cycles = pump_on_time / 50n
let expected = 7
let cycle_errors = abs(a_cycles - expected) + abs(b_cycles - expected) + abs(pump_on_cycles - expected)

* supply, over the pattern and for one enabled and one stopped cycle
meas tran idd_mean avg i(vsupply) from=235n to=1085n
meas tran q_enabled integ i(vsupply) from=685n to=735n
meas tran q_stopped integ i(vsupply) from=335n to=385n
let idd_third = -(q_enabled + 2 * q_stopped) / (3 * 50n)

* limits
let failures = 0
if vecmin(gaps) lt 1.5n
  let failures = failures + 1
end
if vecmax(gaps_short) gt 3n
  let failures = failures + 1
end
if cross_level gt 0.3 * vd
  let failures = failures + 1
end
if vecmin(dph_fall) lt 2n
  let failures = failures + 1
end
if vecmax(dph_fall) gt 3n
  let failures = failures + 1
end
if vecmin(dph_after_p) lt 0.5n
  let failures = failures + 1
end
if vecmin(dph_rise) lt 0
  let failures = failures + 1
end
if vecmax(dph_rise) gt 1n
  let failures = failures + 1
end
if vecmin(stopped) lt 0.95 * vd
  let failures = failures + 1
end
if vecmin(strobe_delay) lt 8n
  let failures = failures + 1
end
if vecmax(strobe_delay) gt 13n
  let failures = failures + 1
end
if vecmin(strobe_lead) lt 10n
  let failures = failures + 1
end
if vecmin(strobe_after_a) lt 2n
  let failures = failures + 1
end
* Only a slow plate edge fails. The plate's node floats until its switch turns on, so the real
* pump loads an edge with its parasitics alone and the edge takes well under 1 ns.
if vecmax(edges) gt 3.5n
  let failures = failures + 1
end
if cycle_errors gt 0.1
  let failures = failures + 1
end
if runts gt 0
  let failures = failures + 1
end

* figures
let figure = vecmin(gaps) * 1e9
echo "gap_min_ns = $&figure"
let figure = vecmax(gaps_short) * 1e9
echo "gap_max_ns = $&figure"
let figure = cross_level
echo "cross_level_v = $&figure"
let figure = vecmin(dph_fall) * 1e9
echo "dph_fall_delay_min_ns = $&figure"
let figure = vecmax(dph_fall) * 1e9
echo "dph_fall_delay_max_ns = $&figure"
let figure = vecmin(dph_after_p) * 1e9
echo "dph_fall_after_p_min_ns = $&figure"
let figure = vecmin(dph_rise) * 1e9
echo "dph_rise_delay_min_ns = $&figure"
let figure = vecmax(dph_rise) * 1e9
echo "dph_rise_delay_max_ns = $&figure"
let figure = vecmin(stopped)
echo "dph_stopped_min_v = $&figure"
let figure = vecmin(strobe_delay) * 1e9
echo "strobe_delay_min_ns = $&figure"
let figure = vecmax(strobe_delay) * 1e9
echo "strobe_delay_max_ns = $&figure"
let figure = vecmin(strobe_lead) * 1e9
echo "strobe_to_clk_fall_min_ns = $&figure"
let figure = vecmin(strobe_width) * 1e9
echo "strobe_width_min_ns = $&figure"
let figure = vecmin(strobe_after_a) * 1e9
echo "strobe_after_phase_a_min_ns = $&figure"
let figure = p1_rise * 1e9
echo "p1_rise_ns = $&figure"
let figure = p1_fall * 1e9
echo "p1_fall_ns = $&figure"
let figure = p2_rise * 1e9
echo "p2_rise_ns = $&figure"
let figure = p2_fall * 1e9
echo "p2_fall_ns = $&figure"
let figure = p3_rise * 1e9
echo "p3_rise_ns = $&figure"
let figure = p3_fall * 1e9
echo "p3_fall_ns = $&figure"
let figure = p4_rise * 1e9
echo "p4_rise_ns = $&figure"
let figure = p4_fall * 1e9
echo "p4_fall_ns = $&figure"
let figure = p5_rise * 1e9
echo "p5_rise_ns = $&figure"
let figure = p5_fall * 1e9
echo "p5_fall_ns = $&figure"
let figure = p6_rise * 1e9
echo "p6_rise_ns = $&figure"
let figure = p6_fall * 1e9
echo "p6_fall_ns = $&figure"
let figure = pha_rise * 1e9
echo "pha_rise_ns = $&figure"
let figure = pha_fall * 1e9
echo "pha_fall_ns = $&figure"
let figure = dphb_fall * 1e9
echo "dphb_fall_ns = $&figure"
let figure = expected
echo "expected_cycles = $&figure"
let figure = a_cycles
echo "phase_a_cycles = $&figure"
let figure = b_cycles
echo "phase_b_cycles = $&figure"
let figure = pump_on_cycles
echo "pump_on_cycles = $&figure"
let figure = runts
echo "runt_pulses = $&figure"
let figure = -idd_mean * 1e6
echo "idd_mean_ua = $&figure"
let figure = idd_third * 1e6
echo "idd_one_third_ua = $&figure"
let figure = idd_third * vd * 1e3
echo "power_one_third_mw = $&figure"
let figure = -q_enabled * 1e12
echo "charge_enabled_cycle_pc = $&figure"
let figure = -q_stopped * 1e12
echo "charge_stopped_cycle_pc = $&figure"
let figure = failures
echo "failures = $&figure"
.endc

.end

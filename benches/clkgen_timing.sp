* clkgen timing testbench

Vsupply vdd 0 {vdd}
Vground vss 0 0

* inputs
Vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclock clock_source clk 100
Venable enable_source 0 pulse(0 {vdd} 200n 1n 1n 10u 20u)
Renable enable_source en 100
* ABOVE moves 15 ns after CLK rises, as the comparator latch would
Vabove above_source 0 pwl(0 0 275n {0} 276n {vdd} 425n {vdd} 426n {0} 475n {0} 476n {vdd} 625n {vdd} 626n {0} 825n {0} 826n {vdd} 975n {vdd} 976n {0} 1025n {0} 1026n {vdd})
Rabove above_source above 1k

Xdut vdd vss clk en above pha phb dpha dphb p1 p2 p3 p4 p5 p6 strobe pump_on filkor_clkgen

* coupling capacitors, 5% bottom-plate estimate on each
Vload1 p1 load1 0
XCP1 load1 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
CBP1 load1 vss 1p
Vload2 p2 load2 0
XCP2 load2 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
CBP2 load2 vss 1p
Vload3 p3 load3 0
XCP3 load3 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
CBP3 load3 vss 1p
Vload4 p4 load4 0
XCP4 load4 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
CBP4 load4 vss 1p
Vload5 p5 load5 0
XCP5 load5 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
CBP5 load5 vss 1p
Vload6 p6 load6 0
XCP6 load6 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
CBP6 load6 vss 1p

* pump gate loads, with 50 fF of wire along the pump
CPHA pha vss 0.55p
CPHB phb vss 0.55p
CDPHA dpha vss 1.05p
CDPHB dphb vss 1.05p
CSTROBE strobe vss 120f
CPUMPON pump_on vss 30f

.ic v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0 v(p5)=0 v(p6)=0 v(pha)=0 v(phb)=0
.save v(clk) v(pha) v(phb) v(dpha) v(dphb) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(strobe) v(pump_on) v(vdd) i(vsupply) i(vload1) i(vload2) i(vload3) i(vload4) i(vload5) i(vload6)

.control
tran 20p 1090n
let vd = v(vdd)[0]
let half = vd / 2

* phase groups
let a1 = (v(pha) + v(p2) + abs(v(pha) - v(p2))) / 2
let a2 = (v(p4) + v(p6) + abs(v(p4) - v(p6))) / 2
let amax = (a1 + a2 + abs(a1 - a2)) / 2
let b1 = (v(phb) + v(p1) + abs(v(phb) - v(p1))) / 2
let b2 = (v(p3) + v(p5) + abs(v(p3) - v(p5))) / 2
let bmax = (b1 + b2 + abs(b1 - b2)) / 2
let a3 = (v(pha) + v(p2) - abs(v(pha) - v(p2))) / 2
let a4 = (v(p4) + v(p6) - abs(v(p4) - v(p6))) / 2
let amin = (a3 + a4 - abs(a3 - a4)) / 2
let b3 = (v(phb) + v(p1) - abs(v(phb) - v(p1))) / 2
let b4 = (v(p3) + v(p5) - abs(v(p3) - v(p5))) / 2
let bmin = (b3 + b4 - abs(b3 - b4)) / 2
let idle = half - (amax + bmax + abs(amax - bmax)) / 2
let both = (amax + bmax - abs(amax - bmax)) / 2

* non-overlap gaps at half supply, stopped intervals left out
let gap_min = 1
let gap_max = 0
let k = 1
repeat 13
  let t_idle = -1
  let t_busy = -1
  meas tran t_idle when idle=0 rise=$&k
  let next = k + 1
  meas tran t_busy when idle=0 fall=$&next
  let gap = t_busy - t_idle
  if t_idle gt 0 and gap gt 0 and gap lt 10n
    if gap lt gap_min
      let gap_min = gap
    end
    if gap gt gap_max
      let gap_max = gap
    end
  end
  let k = k + 1
end
meas tran cross_level max both

* enabled cycles and runt pulses
let n = length(amax)
let a_half = amax gt half
let b_half = bmax gt half
let a_low = amax gt 0.2 * vd
let a_high = amax gt 0.8 * vd
let b_low = bmax gt 0.2 * vd
let b_high = bmax gt 0.8 * vd
let pump_on_high = v(pump_on) gt half
let a_cycles = mean((a_half[1,n-1] - a_half[0,n-2]) gt 0) * (n - 1)
let b_cycles = mean((b_half[1,n-1] - b_half[0,n-2]) gt 0) * (n - 1)
let runts = abs(mean((a_low[1,n-1] - a_low[0,n-2]) gt 0) - mean((a_high[1,n-1] - a_high[0,n-2]) gt 0)) * (n - 1)
let runts = runts + abs(mean((b_low[1,n-1] - b_low[0,n-2]) gt 0) - mean((b_high[1,n-1] - b_high[0,n-2]) gt 0)) * (n - 1)
meas tran pump_on_time integ pump_on_high from=0 to=1090n
let pump_on_cycles = pump_on_time / 50n
let expected_cycles = 7
let cycle_errors = abs(a_cycles - expected_cycles) + abs(b_cycles - expected_cycles)

* delayed phases
let dphb_fall_min = 1
let dphb_fall_max = 0
let dpha_fall_min = 1
let dpha_fall_max = 0
let dphb_after_p_min = 1
let dpha_after_p_min = 1
let dph_rise_max = -1
let dph_rise_min = 1
let k = 1
repeat 7
  let d1 = -1
  let d2 = -1
  let d3 = -1
  let d4 = -1
  let d5 = -1
  let d6 = -1
  meas tran d1 trig v(pha) val=$&half rise=$&k targ v(dphb) val=$&half fall=$&k
  meas tran d2 trig v(phb) val=$&half rise=$&k targ v(dpha) val=$&half fall=$&k
  meas tran d3 trig amin val=$&half rise=$&k targ v(dphb) val=$&half fall=$&k
  meas tran d4 trig bmin val=$&half rise=$&k targ v(dpha) val=$&half fall=$&k
  meas tran d5 trig v(pha) val=$&half fall=$&k targ v(dphb) val=$&half rise=$&k
  meas tran d6 trig v(phb) val=$&half fall=$&k targ v(dpha) val=$&half rise=$&k
  let dphb_fall_min = (dphb_fall_min + d1 - abs(dphb_fall_min - d1)) / 2
  let dphb_fall_max = (dphb_fall_max + d1 + abs(dphb_fall_max - d1)) / 2
  let dpha_fall_min = (dpha_fall_min + d2 - abs(dpha_fall_min - d2)) / 2
  let dpha_fall_max = (dpha_fall_max + d2 + abs(dpha_fall_max - d2)) / 2
  let dphb_after_p_min = (dphb_after_p_min + d3 - abs(dphb_after_p_min - d3)) / 2
  let dpha_after_p_min = (dpha_after_p_min + d4 - abs(dpha_after_p_min - d4)) / 2
  let dph_rise_max = (dph_rise_max + d5 + abs(dph_rise_max - d5)) / 2
  let dph_rise_max = (dph_rise_max + d6 + abs(dph_rise_max - d6)) / 2
  let dph_rise_min = (dph_rise_min + d5 - abs(dph_rise_min - d5)) / 2
  let dph_rise_min = (dph_rise_min + d6 - abs(dph_rise_min - d6)) / 2
  let k = k + 1
end

* delayed phases while the clock is stopped
let dph_stopped_min = vd
meas tran stop_a0 min v(dpha) from=5n to=235n
meas tran stop_b0 min v(dphb) from=5n to=235n
let dph_stopped_min = (dph_stopped_min + stop_a0 - abs(dph_stopped_min - stop_a0)) / 2
let dph_stopped_min = (dph_stopped_min + stop_b0 - abs(dph_stopped_min - stop_b0)) / 2
meas tran stop_a1 min v(dpha) from=300n to=435n
meas tran stop_b1 min v(dphb) from=300n to=435n
let dph_stopped_min = (dph_stopped_min + stop_a1 - abs(dph_stopped_min - stop_a1)) / 2
let dph_stopped_min = (dph_stopped_min + stop_b1 - abs(dph_stopped_min - stop_b1)) / 2
meas tran stop_a2 min v(dpha) from=500n to=635n
meas tran stop_b2 min v(dphb) from=500n to=635n
let dph_stopped_min = (dph_stopped_min + stop_a2 - abs(dph_stopped_min - stop_a2)) / 2
let dph_stopped_min = (dph_stopped_min + stop_b2 - abs(dph_stopped_min - stop_b2)) / 2
meas tran stop_a3 min v(dpha) from=850n to=985n
meas tran stop_b3 min v(dphb) from=850n to=985n
let dph_stopped_min = (dph_stopped_min + stop_a3 - abs(dph_stopped_min - stop_a3)) / 2
let dph_stopped_min = (dph_stopped_min + stop_b3 - abs(dph_stopped_min - stop_b3)) / 2
meas tran stop_a4 min v(dpha) from=1050n to=1085n
meas tran stop_b4 min v(dphb) from=1050n to=1085n
let dph_stopped_min = (dph_stopped_min + stop_a4 - abs(dph_stopped_min - stop_a4)) / 2
let dph_stopped_min = (dph_stopped_min + stop_b4 - abs(dph_stopped_min - stop_b4)) / 2

* STROBE against CLK and the phase-A outputs
let strobe_delay_min = 1
let strobe_delay_max = 0
let strobe_lead_min = 1
let strobe_width_min = 1
let k = 1
repeat 21
  let s1 = -1
  let s2 = -1
  let s3 = -1
  meas tran s1 trig v(clk) val=$&half rise=$&k targ v(strobe) val=$&half rise=$&k
  meas tran s2 trig v(strobe) val=$&half rise=$&k targ v(clk) val=$&half fall=$&k
  meas tran s3 trig v(strobe) val=$&half rise=$&k targ v(strobe) val=$&half fall=$&k
  let strobe_delay_min = (strobe_delay_min + s1 - abs(strobe_delay_min - s1)) / 2
  let strobe_delay_max = (strobe_delay_max + s1 + abs(strobe_delay_max - s1)) / 2
  let strobe_lead_min = (strobe_lead_min + s2 - abs(strobe_lead_min - s2)) / 2
  let strobe_width_min = (strobe_width_min + s3 - abs(strobe_width_min - s3)) / 2
  let k = k + 1
end
let strobe_after_a_min = 1
let k = 1
repeat 7
  let s4 = -1
  meas tran t_a_low when amax=$&vd*0.1 fall=$&k
  meas tran s4 when v(strobe)=$&half rise=1 td=$&t_a_low
  let s4 = s4 - t_a_low
  let strobe_after_a_min = (strobe_after_a_min + s4 - abs(strobe_after_a_min - s4)) / 2
  let k = k + 1
end

* driver edges, 10 to 90 percent
let lo = 0.1 * vd
let hi = 0.9 * vd
meas tran p1_rise trig v(p1) val=$&lo rise=2 targ v(p1) val=$&hi rise=2
meas tran p1_fall trig v(p1) val=$&hi fall=2 targ v(p1) val=$&lo fall=2
meas tran p2_rise trig v(p2) val=$&lo rise=2 targ v(p2) val=$&hi rise=2
meas tran p2_fall trig v(p2) val=$&hi fall=2 targ v(p2) val=$&lo fall=2
meas tran p3_rise trig v(p3) val=$&lo rise=2 targ v(p3) val=$&hi rise=2
meas tran p3_fall trig v(p3) val=$&hi fall=2 targ v(p3) val=$&lo fall=2
meas tran p4_rise trig v(p4) val=$&lo rise=2 targ v(p4) val=$&hi rise=2
meas tran p4_fall trig v(p4) val=$&hi fall=2 targ v(p4) val=$&lo fall=2
meas tran p5_rise trig v(p5) val=$&lo rise=2 targ v(p5) val=$&hi rise=2
meas tran p5_fall trig v(p5) val=$&hi fall=2 targ v(p5) val=$&lo fall=2
meas tran p6_rise trig v(p6) val=$&lo rise=2 targ v(p6) val=$&hi rise=2
meas tran p6_fall trig v(p6) val=$&hi fall=2 targ v(p6) val=$&lo fall=2
meas tran pha_rise trig v(pha) val=$&lo rise=2 targ v(pha) val=$&hi rise=2
meas tran pha_fall trig v(pha) val=$&hi fall=2 targ v(pha) val=$&lo fall=2
meas tran dphb_fall trig v(dphb) val=$&hi fall=2 targ v(dphb) val=$&lo fall=2
meas tran strobe_rise trig v(strobe) val=$&lo rise=2 targ v(strobe) val=$&hi rise=2

* supply, one continuous enabled cycle and one stopped cycle
meas tran idd_mean avg i(vsupply) from=235n to=1085n
meas tran q_enabled integ i(vsupply) from=685n to=735n
meas tran q_stopped integ i(vsupply) from=335n to=385n
let q_loads = 0
let charge1 = (i(vload1) + abs(i(vload1))) / 2
meas tran q_load1 integ charge1 from=685n to=735n
let q_loads = q_loads + q_load1
let charge2 = (i(vload2) + abs(i(vload2))) / 2
meas tran q_load2 integ charge2 from=685n to=735n
let q_loads = q_loads + q_load2
let charge3 = (i(vload3) + abs(i(vload3))) / 2
meas tran q_load3 integ charge3 from=685n to=735n
let q_loads = q_loads + q_load3
let charge4 = (i(vload4) + abs(i(vload4))) / 2
meas tran q_load4 integ charge4 from=685n to=735n
let q_loads = q_loads + q_load4
let charge5 = (i(vload5) + abs(i(vload5))) / 2
meas tran q_load5 integ charge5 from=685n to=735n
let q_loads = q_loads + q_load5
let charge6 = (i(vload6) + abs(i(vload6))) / 2
meas tran q_load6 integ charge6 from=685n to=735n
let q_loads = q_loads + q_load6
let idd_third = -(q_enabled + 2 * q_stopped) / (3 * 50n)
let idd_own_third = -(q_enabled + q_loads + 2 * q_stopped) / (3 * 50n)

* figures
let fig = gap_min * 1e9
echo "gap_min_ns = $&fig"
let fig = gap_max * 1e9
echo "gap_max_ns = $&fig"
let fig = cross_level
echo "cross_level_v = $&fig"
let fig = dphb_fall_min * 1e9
echo "dphb_fall_delay_min_ns = $&fig"
let fig = dphb_fall_max * 1e9
echo "dphb_fall_delay_max_ns = $&fig"
let fig = dpha_fall_min * 1e9
echo "dpha_fall_delay_min_ns = $&fig"
let fig = dpha_fall_max * 1e9
echo "dpha_fall_delay_max_ns = $&fig"
let fig = dphb_after_p_min * 1e9
echo "dphb_after_p_min_ns = $&fig"
let fig = dpha_after_p_min * 1e9
echo "dpha_after_p_min_ns = $&fig"
let fig = dph_rise_min * 1e9
echo "dph_rise_delay_min_ns = $&fig"
let fig = dph_rise_max * 1e9
echo "dph_rise_delay_max_ns = $&fig"
let fig = dph_stopped_min
echo "dph_stopped_min_v = $&fig"
let fig = strobe_delay_min * 1e9
echo "strobe_delay_min_ns = $&fig"
let fig = strobe_delay_max * 1e9
echo "strobe_delay_max_ns = $&fig"
let fig = strobe_lead_min * 1e9
echo "strobe_to_clk_fall_min_ns = $&fig"
let fig = strobe_width_min * 1e9
echo "strobe_width_min_ns = $&fig"
let fig = strobe_after_a_min * 1e9
echo "strobe_after_phase_a_min_ns = $&fig"
let fig = p1_rise * 1e9
echo "p1_rise_ns = $&fig"
let fig = p1_fall * 1e9
echo "p1_fall_ns = $&fig"
let fig = p2_rise * 1e9
echo "p2_rise_ns = $&fig"
let fig = p2_fall * 1e9
echo "p2_fall_ns = $&fig"
let fig = p3_rise * 1e9
echo "p3_rise_ns = $&fig"
let fig = p3_fall * 1e9
echo "p3_fall_ns = $&fig"
let fig = p4_rise * 1e9
echo "p4_rise_ns = $&fig"
let fig = p4_fall * 1e9
echo "p4_fall_ns = $&fig"
let fig = p5_rise * 1e9
echo "p5_rise_ns = $&fig"
let fig = p5_fall * 1e9
echo "p5_fall_ns = $&fig"
let fig = p6_rise * 1e9
echo "p6_rise_ns = $&fig"
let fig = p6_fall * 1e9
echo "p6_fall_ns = $&fig"
let fig = pha_rise * 1e9
echo "pha_rise_ns = $&fig"
let fig = pha_fall * 1e9
echo "pha_fall_ns = $&fig"
let fig = dphb_fall * 1e9
echo "dphb_fall_ns = $&fig"
let fig = strobe_rise * 1e9
echo "strobe_rise_ns = $&fig"
let fig = expected_cycles
echo "expected_cycles = $&fig"
let fig = a_cycles
echo "phase_a_cycles = $&fig"
let fig = b_cycles
echo "phase_b_cycles = $&fig"
let fig = pump_on_cycles
echo "pump_on_cycles = $&fig"
let fig = cycle_errors
echo "cycle_errors = $&fig"
let fig = runts
echo "runt_pulses = $&fig"
let fig = -idd_mean * 1e6
echo "idd_mean_ua = $&fig"
let fig = idd_third * 1e6
echo "idd_one_third_ua = $&fig"
let fig = idd_third * vd * 1e3
echo "power_one_third_mw = $&fig"
let fig = idd_own_third * 1e6
echo "idd_own_one_third_ua = $&fig"
let fig = idd_own_third * vd * 1e3
echo "power_own_one_third_mw = $&fig"
let fig = q_loads * 1e12
echo "charge_coupling_loads_pc = $&fig"
let fig = -q_enabled * 1e12
echo "charge_enabled_cycle_pc = $&fig"
let fig = -q_stopped * 1e12
echo "charge_stopped_cycle_pc = $&fig"
.endc

.end

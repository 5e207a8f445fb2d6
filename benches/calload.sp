* Filkor calibration load, sink current, leakage, supply current, switching and device stress

* CAL_LOAD from a standard-cell output, about 2 kohm with 0.3 ns edges
VDD VDD 0 {vdd}
VCAL CALS 0 DC 0 PULSE(0 {vdd} 1u 0.3n 0.3n 2u 10u)
RCAL CALS CAL 2k
CCAL CAL 0 5f
VOUT OUT 0 7
VSS VSS 0 0
XDUT VDD VSS CAL OUT filkor_calload

* CAL_LOAD left open, OUT at the unregulated peak of the fast corner
VDDO VDDO 0 {vdd}
VOUTO OUTO 0 10.9
XOPEN VDDO 0 OPEN OUTO filkor_calload

.options reltol=1e-5 vntol=1e-8 abstol=1e-14
.save v(vdd) v(vss) v(cal) i(vdd) i(vcal) i(vout) i(vddo) i(vouto)
.save v(xdut.g) v(xdut.d1) v(xdut.s1) v(xdut.r) v(xdut.a) v(xdut.s2)

.control
op
let high = v(vdd)
let half = high / 2
set half = "$&half"

* on, OUT from 5 to 8 V
alter vcal dc = $&high
op
let sink_on = -i(vout) * 1e6
let bias_on = -i(vdd) * 1e6
let cal_input = -i(vcal) * 1e6
echo "sink_7v_ua = $&sink_on"
echo "bias_on_ua = $&bias_on"
echo "cal_input_ua = $&cal_input"
set sink_on = "$&sink_on"
dc vout 5 8 0.05
let sink = -i(vout) * 1e6
let sink_min = vecmin(sink)
let sink_max = vecmax(sink)
echo "sink_ua = $&sink_min"
echo "sink_ua = $&sink_max"
set plot_on = $curplot

* off, OUT from 0 to 10.9 V, and the open instance
alter vcal dc = 0
op
let bias_off = abs(i(vdd)) * 1e9
let open_off = abs(i(vouto)) * 1e9
let bias_open = abs(i(vddo)) * 1e9
echo "bias_off_na = $&bias_off"
echo "bias_open_na = $&bias_open"
echo "off_na = $&open_off"
dc vout 0 10.9 0.05
let off_low = vecmax(abs(i(vout))) * 1e9
echo "off_na = $&off_low"
set plot_off = $curplot

* switching at OUT = 7 V, CAL_LOAD high from 1 us to 3 us
tran 0.5n 4u
let isink = -i(vout) * 1e6
let settle = abs(isink / $sink_on - 1)
let tenth = $sink_on / 10
meas tran cal_up when v(cal)=$half rise=1
meas tran cal_down when v(cal)=$half fall=1
meas tran on_settled when settle=0.1 fall=last from=1u to=2.9u
meas tran off_settled when isink=$&tenth fall=last from=2.9u to=4u
meas tran turn_on_peak max isink from=1u to=2.9u
let on_ns = (on_settled - cal_up) * 1e9
let off_ns = (off_settled - cal_down) * 1e9
echo "on_ns = $&on_ns"
echo "off_ns = $&off_ns"
echo "turn_on_peak_ua = $&turn_on_peak"

* least margin to the g5v0d10v5 ratings over the sweeps and the switching run
* The open instance sees what XDUT sees at 10.9 V with CAL_LOAD low. Every body is VSS.
set drains = ( xdut.g xdut.d1 xdut.s1 xdut.r xdut.a xdut.s2 cal )
set gates = ( vdd xdut.g cal vdd xdut.g cal vdd )
set sources = ( xdut.d1 xdut.s1 vss xdut.a xdut.s2 vss vss )
set worst = 100
foreach name $plot_on $plot_off $curplot
  setplot $name
  foreach device 1 2 3 4 5 6 7
    let vd = v($drains[$device]) - v(vss)
    let vg = v($gates[$device]) - v(vss)
    let vs = v($sources[$device]) - v(vss)
    let gs = 5.5 - vecmax(abs(vg - vs))
    let ds = 10.5 - vecmax(abs(vd - vs))
    let gd = 10.5 - vecmax(abs(vg - vd))
    let bs = 5.5 - vecmax(abs(vs))
    let least = min(min(gs, ds), min(gd, min(bs, $worst)))
    set worst = "$&least"
  end
end
echo "rating_margin_v = $worst"
.endc

.end

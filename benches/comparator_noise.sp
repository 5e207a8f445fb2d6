* Filkor comparator and divider noise at FB, an estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so the clocked
* comparator's noise is estimated from a small-signal .noise around a state held like its first
* phase, and the divider's from .noise at its operating point. Both are integrated from 1 Hz to
* 1/(2 T), the noise bandwidth of a window as long as the first phase T, in which the input pair
* integrates its current on DP and DN. The latch phase after it is left out. Flicker below the loop's
* cycle counts in full from 1 Hz.

* supply and reference
VDD VDD 0 {vdd}
Vref REF 0 1.2
Bkelvin kelvin 0 V = temper + 273.15

* divider at TRIM 8, the comparator's input on FB past the wire
.param trim=8
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}
Vout OUT 0 DC 7 AC 1
Vtrim0 TRIM0 0 {vdd * bit(trim, 1)}
Vtrim1 TRIM1 0 {vdd * bit(trim, 2)}
Vtrim2 TRIM2 0 {vdd * bit(trim, 4)}
Vtrim3 TRIM3 0 {vdd * bit(trim, 8)}
Xdivider OUT FB TRIM0 TRIM1 TRIM2 TRIM3 0 filkor_divider
Rfb FB fb_comparator 10
Cwire_fb FB 0 10f
Xload VDD 0 fb_comparator REF 0 above_load filkor_comparator

* The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. The noise runs hold every TRIM pin
* low and let these resistors stand in for the two switches that TRIM 8 turns on, XMT3 at the
* on-resistance found at TRIM 8 and XMC3, a tenth as wide, at ten times that.
Rswitch xdivider.t3 0 1e12
Rswitch_cap xdivider.ct3 0 1e12

* comparator strobed with 0.1 mV, for the length of its first phase
Vstrobe strobe_source 0 PULSE(0 {vdd} 10n 0.5n 0.5n 14.5n 50n)
Rstrobe strobe_source strobe 200
Vtiming timing_inp 0 1.2001
Xtiming VDD 0 timing_inp REF strobe above_timing filkor_comparator

* comparator held in its first phase: tail on, OP and ON at VDD, DP and DN at their mean
* The differential current into DP and DN is the output, so the input pair's gain and noise are
* measured without the integrating capacitance, which scales both alike.
Vinput INP 0 DC 1.2 AC 1
Xcomparator VDD 0 INP REF VDD above filkor_comparator
Vop VDD xcomparator.op 0
Von VDD xcomparator.on 0
Vdp xcomparator.dp 0 1.5
Vdn xcomparator.dn 0 1.5
Hdp sense_p 0 Vdp 1k
Hdn sense_n 0 Vdn 1k

.control
* first phase, from the strobe to OP and ON leaving VDD
tran 5p 14n
let half = v(vdd)[0] / 2
let latch_cm = (v(xtiming.op) + v(xtiming.on)) / 2
let drain_cm = (v(xtiming.dp) + v(xtiming.dn)) / 2
let latch_level = 0.9 * v(vdd)[0]
meas tran strobe_up when v(strobe)=$&half rise=1
meas tran latch_start when latch_cm=$&latch_level fall=1
meas tran drain_v avg drain_cm from=$&strobe_up to=$&latch_start
let integration_ns = (latch_start - strobe_up) * 1e9
let band = 0.5e9 / integration_ns
set integration_ns = "$&integration_ns"
set band = "$&band"
set drain_v = "$&drain_v"

* divider at TRIM 8
op
let string_a = -i(vout)
let ratio = v(fb) / v(out)
let thevenin_ohm = ratio * (1 - ratio) * v(out) / string_a
let switch_ohm = v(xdivider.t3) / string_a
let cap_switch_ohm = 10 * switch_ohm
let thermal = sqrt(4 * 1.380649e-23 * v(kelvin) * thevenin_ohm)
set ratio = "$&ratio"
set switch_ohm = "$&switch_ohm"
set cap_switch_ohm = "$&cap_switch_ohm"
set thermal = "$&thermal"

* switches replaced, comparator held
alterparam trim=0
reset
alter rswitch = $switch_ohm
alter rswitch_cap = $cap_switch_ohm
alter vdp dc = $drain_v
alter vdn dc = $drain_v
op
let ratio_error = abs(v(fb) / v(out) / $ratio - 1)
set ratio_error = "$&ratio_error"

* divider at the comparator's input
noise v(fb_comparator) vout dec 20 1 $band
let divider_v = onoise_total
set divider_v = "$&divider_v"
setplot previous
let thermal_ratio = onoise_spectrum[0] / $thermal
set thermal_ratio = "$&thermal_ratio"

* comparator, referred to its input
noise v(sense_p, sense_n) vinput dec 20 1 $band
let comparator_v = inoise_total
let fb_v = sqrt($divider_v ^ 2 + comparator_v ^ 2)
let noise_divider_uv = $divider_v * 1e6
let noise_comparator_uv = comparator_v * 1e6
let noise_fb_uv = fb_v * 1e6
let noise_out_uv = fb_v / $ratio * 1e6
let noise_percent_of_out = 100 * fb_v / ($ratio * 7.0)
let noise_band_mhz = $band * 1e-6

* The string must make its thermal noise at low frequency; poly resistors that read silent would
* leave only the comparator.
if $ratio_error > 1e-4
  echo "Error: the resistors standing in for the TRIM switches move the tap by $ratio_error"
else
  if $thermal_ratio < 0.9 or $thermal_ratio > 1.1
    echo "Error: the divider's noise at 1 Hz is $thermal_ratio of the string's thermal noise"
  else
    if comparator_v > 0 and $divider_v > 0
      echo "integration_ns = $integration_ns"
      echo "noise_band_mhz = $&noise_band_mhz"
      echo "noise_divider_uv = $&noise_divider_uv"
      echo "noise_comparator_uv = $&noise_comparator_uv"
      echo "noise_fb_uv = $&noise_fb_uv"
      echo "noise_out_uv = $&noise_out_uv"
      echo "noise_percent_of_out = $&noise_percent_of_out"
    else
      echo "Error: .noise gave no positive total"
    end
  end
end
.endc

.end

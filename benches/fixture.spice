* Filkor bench drive and load
* Expects .param vdd (from the run's header), code, trim, enable_time, disable_time and reenable_time.

* Gear integration: with trapezoidal steps and the default truncation tolerance, a strobe in a
* quiet cycle can be taken in one or two steps, and the StrongARM then resolves the wrong way by
* up to 20 mV of input.
.options method=gear klu

* supply with its source resistance
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 0.2

* 20 MHz bench clock, first rising edge at 10 ns
Vclock clock_source 0 PULSE(0 {vdd} 10n 1n 1n 24n 50n)
Rclock clock_source CLK 100

* enable, low for a while so that every block starts from a known state,
* then optionally low again from disable_time to reenable_time
Venable enable_source 0 PWL(0 0 {enable_time} 0 {enable_time + 1n} {vdd} {disable_time} {vdd}
+ {disable_time + 1n} 0 {reenable_time} 0 {reenable_time + 1n} {vdd})
Renable enable_source EN 1k

* 1.2 V bench reference with its decoupling
Vreference reference_source 0 1.2
Rreference reference_source REF 1k
Creference REF 0 5p

* trim and C_LK codes on pins
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}
Vtrim0 trim0_source 0 {vdd * bit(trim, 1)}
Vtrim1 trim1_source 0 {vdd * bit(trim, 2)}
Vtrim2 trim2_source 0 {vdd * bit(trim, 4)}
Vtrim3 trim3_source 0 {vdd * bit(trim, 8)}
Vcode0 code0_source 0 {vdd * bit(code, 1)}
Vcode1 code1_source 0 {vdd * bit(code, 2)}
Rtrim0 trim0_source TRIM0 1k
Rtrim1 trim1_source TRIM1 1k
Rtrim2 trim2_source TRIM2 1k
Rtrim3 trim3_source TRIM3 1k
Rcode0 code0_source CODE0 1k
Rcode1 code1_source CODE1 1k

* 100 uA load that stops at 0 V, and 100 pF
Bload OUT 0 I = 100u * tanh(max(v(OUT), 0) / 50m)
Cload OUT 0 100p

* calibration logic: its inputs, and the sink held off as in every transistor bench
Cpump_on PUMP_ON 0 20f
Cabove ABOVE 0 20f
Vcal_load cal_load_source 0 0
Rcal_load cal_load_source CAL_LOAD 1k

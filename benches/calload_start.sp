* Filkor calibration load, start of the bias from several initial states

* Every instance holds OUT at 7 V from its own source and starts with CAL_LOAD high, except XT,
* whose CAL_LOAD goes high at 0.2 us, low at 1.2 us and high again at 1.7 us, and XP, whose
* supply ramps up in the first microsecond with CAL_LOAD following it.
VDD VDD 0 {vdd}
VHIGH HIGH 0 {vdd}
RHIGH HIGH CALH 2k
CCALH CALH 0 5f

* internal nodes at 0 V
VOUTZ OUTZ 0 7
XZ VDD 0 CALH OUTZ filkor_calload

* internal nodes at VDD
VOUTV OUTV 0 7
XV VDD 0 CALH OUTV filkor_calload

* reference at 0 V and sink at VDD, and the other way round
VOUTRS OUTRS 0 7
XRS VDD 0 CALH OUTRS filkor_calload
VOUTSR OUTSR 0 7
XSR VDD 0 CALH OUTSR filkor_calload

* CAL_LOAD toggled
VCALT CALTS 0 PWL(0 0 0.2u 0 0.2003u {vdd} 1.2u {vdd} 1.2003u 0 1.7u 0 1.7003u {vdd})
RCALT CALTS CALT 2k
CCALT CALT 0 5f
VOUTT OUTT 0 7
XT VDD 0 CALT OUTT filkor_calload

* supply ramp
VDDP VDDP 0 PWL(0 0 1u {vdd})
RCALP VDDP CALP 2k
CCALP CALP 0 5f
VOUTP OUTP 0 7
XP VDDP 0 CALP OUTP filkor_calload

.ic v(xz.g)=0 v(xz.d1)=0 v(xz.s1)=0 v(xz.r)=0 v(xz.a)=0 v(xz.s2)=0
.ic v(xv.g)={vdd} v(xv.d1)={vdd} v(xv.s1)={vdd} v(xv.r)={vdd} v(xv.a)={vdd} v(xv.s2)={vdd}
.ic v(xrs.g)=0 v(xrs.d1)=0 v(xrs.s1)=0 v(xrs.r)={vdd} v(xrs.a)={vdd} v(xrs.s2)={vdd}
.ic v(xsr.g)={vdd} v(xsr.d1)={vdd} v(xsr.s1)={vdd} v(xsr.r)=0 v(xsr.a)=0 v(xsr.s2)=0

.options reltol=1e-5 vntol=1e-8 abstol=1e-14
.save i(voutz) i(voutv) i(voutrs) i(voutsr) i(voutt) i(voutp)

.control
* settled sink current, from the operating point with CAL_LOAD high
op
let level = -i(voutz)
set level = "$&level"

* Error 1 us after each start, and the time from the start until the sink stays within 5%.
* For XP that time includes the supply ramp, so it has a name of its own.
* A measure that fails leaves its vector unset, so the run stops on the next line.
tran 1n 3u
set names = ( z v rs sr t t p )
set starts = ( 0 0 0 0 0.2u 1.7u 0 )
set checks = ( 1u 1u 1u 1u 1.2u 2.7u 2u )
set settle = ( start start start start start start ramp )
foreach case 1 2 3 4 5 6 7
  let sink = -i(vout$names[$case])
  let error = abs(sink / $level - 1) * 100
  unlet error_at settled
  meas tran error_at find error at=$checks[$case]
  meas tran settled when error=5 fall=last from=$starts[$case] to=$checks[$case]
  let settle_ns = (settled - $starts[$case]) * 1e9
  echo "start_error_pct = $&error_at"
  echo "$settle[$case]_settle_ns = $&settle_ns"
end
.endc

.end

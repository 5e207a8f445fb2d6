* Filkor comparator, input offset by bisection

* supply and strobe
VDD VDD 0 {vdd}
VSTB STBS 0 PULSE(0 {vdd} 10n 0.5n 0.5n 14.5n 50n)
RSTB STBS STROBE 200

* REF through the bench source, FB through the divider's Thevenin equivalent
VREF REFS 0 1.2
RREF REFS INN 1k
CREF INN 0 5p
VIN INS 0 1.2
RIN INS INP 285k
XCIN INP 0 sky130_fd_pr__cap_mim_m3_1 w=53.7 l=53.7

XDUT VDD 0 INP INN STROBE ABOVE filkor_comparator
CLOAD ABOVE 0 20f

.options reltol=1e-5 vntol=1e-8 abstol=1e-14 noinit
.save v(above) v(vdd)

.control
op
set half = "$&v(vdd)"
let half = $half / 2
set half = "$&half"
set low = -0.03
set high = 0.03

* the threshold lies between low and high, ABOVE is high at high
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let middle = ($low + $high) / 2
  let level = 1.2 + middle
  set middle = "$&middle"
  alter vin dc = $&level
  tran 10p 24n
  meas tran above_end find v(above) at=24n
  if above_end gt $half
    set high = $middle
  else
    set low = $middle
  end
end

let offset_mv = ($low + $high) / 2 * 1000
echo "offset_mv = $&offset_mv"
.endc

.end

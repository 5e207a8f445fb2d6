* Filkor comparator, resolution of a 0.1 mV input

* supply and strobe
VDD VDDS 0 {vdd}
VSUP VDDS VDD 0
VSTB STBS 0 PULSE(0 {vdd} 10n 0.5n 0.5n 14.5n 50n)
RSTB STBS STROBE 200

* inputs, 10 mV to preset the latch and then 0.1 mV of the other sign
* Each input change follows a strobe by 1 ns, so it has settled to within 10 uV by the next.
* INP gets a copy of the 4 pF MIM inside INN, so both inputs see the same source at every corner.
VREF REFS 0 1.2
RREF REFS INN 200
CREF INN 0 5p
VIN INS 0 PWL(0 1.19 26n 1.19 26.5n 1.2001 76n 1.2001 76.5n 1.21 126n 1.21 126.5n 1.1999)
RIN INS INP 200
CIN INP 0 5p
XCIN INP 0 sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

XDUT VDD 0 INP INN STROBE ABOVE filkor_comparator
CLOAD ABOVE 0 20f

.options reltol=1e-5 vntol=1e-8 abstol=1e-14
.save v(strobe) v(above) v(inp) v(inn) i(vsup) v(vdd)

.control
tran 5p 200n
let half = v(vdd)[0] / 2
meas tran strobe_up2 when v(strobe)=$&half rise=2
meas tran strobe_up4 when v(strobe)=$&half rise=4
meas tran above_up when v(above)=$&half rise=1 from=50n to=100n
meas tran above_down when v(above)=$&half fall=1 from=150n to=200n
meas tran above_end2 find v(above) at=74n
meas tran above_end4 find v(above) at=174n
meas tran supply_ua avg i(vsup) from=50n to=150n
let resolve_pos_ns = (above_up - strobe_up2) * 1e9
let resolve_neg_ns = (above_down - strobe_up4) * 1e9
let resolve_ns = max(resolve_pos_ns, resolve_neg_ns)
let right_pos = above_end2 gt half
let right_neg = above_end4 lt half
let right_count = right_pos + right_neg
let supply_current_ua = supply_ua * 1e6
echo "resolve_pos_ns = $&resolve_pos_ns"
echo "resolve_neg_ns = $&resolve_neg_ns"
echo "resolve_ns = $&resolve_ns"
echo "right_pos = $&right_pos"
echo "right_neg = $&right_neg"
echo "right_count = $&right_count"
echo "supply_current_ua = $&supply_current_ua"
.endc

.end

# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Clock generator

- **Non-overlap gap of 3.7 ns at tt.** Each phase waited for the other phase's whole six-gate driver chain through NOR feedback from the outputs. The start of each phase is now timed by an RC ramp (res_high_po and MIM) that the other phase's stop command starts.
- **Gap of 1.3, 2.8 and 0.64 ns at tt, slow and fast.** Sensing the inputs of the final driver stage made the gap depend on which edge of that stage was slower, and that swaps between ss cold and ff hot. The RC-timed start above, with the final stage at 175/660 um, holds the gap between 1.8 and 2.9 ns.
- **DPHA and DPHB fell 4 to 6 ns after their phase rose.** Five gates followed the RC and the phase edge was slow. The ramp now starts two stages ahead of the phase output and a single NOR and driver follow it.
- **DPHx rose 2.6 ns after its phase fell.** A weak NAND fed a two-stage buffer. The NOR's fast input now comes from the phase chain one stage early.
- **STROBE came 14.8 ns after CLK rose.** The delay MIM was 8 x 8 um and is now 6 x 6 um.

## Divider and comparator

- **OUT of 7.48 V at TRIM 8.** The fixed part of the string below FB was 5.25 units instead of 5.75. The missing half unit was added.
- **Comparator stalled at ss and -40 C.** With VTN + |VTP| above the 1.62 V supply, both latch outputs parked near 0.75 V. Two weak always-on pMOS keepers on the latch outputs pull them apart.
- **Tap error near -0.5 mV that drifted with every strobe.** The floating tail node crept up between strobes, so the input pair took a different gate charge each cycle. The tail is now precharged with the other internal nodes.
- **Tap error of -0.17 mV.** The string's own body capacitance upset the compensation. The FB-to-VSS MIMs were reduced by 26 fF.
- **Systematic offset of 10 mV.** REF carried 1 pF against 5.8 pF on FB, so the common-mode kickback became differential. A 4 pF MIM on INN balances the two inputs.
- **Tap error of 1.4 mV at the end trim codes.** A fixed compensation capacitor no longer matched the resistive ratio once the trim changed the lower leg by 4%. The FB-to-VSS capacitor is now trimmed by the same TRIM bits in binary-weighted 28 fF units.

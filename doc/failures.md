# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. A fix that a later
change removed is marked superseded, with what replaced it.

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

## Pump

- **Chain stuck at 2.2 to 2.5 V with 100/0.5 um transfer switches.** Reverse current as X fell held nodes k and k+1 together, so M3 never reset the gate. The switch went to 35/0.5 um with a 0.14 pF gate MIM to node k+1. Superseded: the gate capacitor went with the L-type gate (M1 18 um, no gate capacitor), below.
- **Output-switch gate collapsed at start-up.** OUT is static, so nothing pulled node 6 away from it, and the gate fell to D and latched the switch on (Vsg 6.6 V, slow corner stuck at 6.8 V). Two diode-connected pMOS from node k to the gate clamp Vsg near 2.7 V, and the output gate capacitor goes to DPHB so that it lifts the gate as node 6 should part from OUT. The output gate capacitor to DPHB was superseded with the other gate capacitors; the clamp diodes stay.
- **9 V across the DPHB gate capacitor.** It became two MIMs in series with their midpoint held by res_high_po. Superseded: that capacitor was removed.
- **Node 1 refilled only to 1.64 V.** A 35 um input switch was too weak. The input switch has its own subcircuit with two 100/0.5 um devices and a fixed leak.
- **Input-switch GT and D at -0.4 to -0.57 V at the fast corner.** A 300 fF leak was too large for the 0.4 pF gate. It is 200 fF, and D still dips to -0.35 V at fast.
- **Slow corner short of 7.6 V at CODE 0 to 2 (2.2 to 7.5 V).** The bank of 40 to 160 fF assumed a 0.2 pF gate node, but the gate node is near 0.38 pF, so CODE 0 gave only 0.3 V of gate drop and the switches lost their charge backwards at every turn-off. The gate capacitor now couples to DY instead of node k+1, so it kicks the gate down with the leak and lifts it as X falls, M1 went to 25/0.5 um, and the bank is 180 fF fixed plus 10 and 20 fF. The slow corner gives 7.72 to 7.80 V at every code. Superseded: the gate capacitor and the 180 fF bank went with the L-type gate, and the bank is now 120 to 480 fF (C_LK sweep, below).
- **No gate capacitor at all.** M1 conducted backwards by about 3 pC per stage per cycle and the slow output fell to 6.3 to 6.7 V. With a 40 fF bank the chain never started, and with 120 fF the gate sank to VSS and M3 never turned on, locking the chain at 3.0 V.
- **Wider transfer switches (35 and 60 um) gave less output at slow and -40 C.** They lose more charge backwards at turn-off and add gate capacitance. M1 is 25 um. Superseded: M1 is 18 um since the feasibility study below.
- **A bank of 140 to 170 fF started too slowly at slow and -40 C (5.4 to 7.67 V at 20 us), and 240 fF lost output through reverse current (5.3 V).** The bank sits between 180 and 210 fF. Superseded: the bank was resized twice since (60 to 120 fF, then 120 to 480 fF).
- **A resistor from node k+1 to the gate made the output worse (5.6 to 7.0 V).** It was meant to relax the gate before X fell. It was dropped.
- **OUT capacitor midpoint below halfway.** The 4 pF bottom plate of the upper MIM loaded the midpoint. The upper MIM was flipped so its bottom plate sits on OUT. Superseded: the OUT capacitor was removed. The 20 pF pair that OUT has now (below) keeps the upper MIM's bottom plate on the midpoint, where its extracted 1.78 pF to OUT balances its 2.04 pF to VSS and the midpoint sits at 0.4999 of OUT.

- **The gate capacitor to DY made the pump a hybrid with the LC type.** The 0.14 pF pair from GT to DY pulled GT down by about 0.65 V at tt as DY fell and lifted it before turn-off, which is a clocked gate drive. It also made up about 40% of the gate node, so the leak's own drop was diluted. With it the slow corner gave 7.51 V (-40 C) and 7.66 V (125 C) unregulated at the worst code. Without it, on the same 180 to 210 fF bank, the unregulated bench at slow gave 6.92, 6.33, 6.23 and 6.15 V at -40 C for CODE 0 to 3 (CODE 0 still rising) and 8.06 to 8.13 V at 125 C, and with 0.14 pF to node k+1 instead it gave 3.4 to 4.6 V at -40 C. The pair was removed, and no capacitor joins a gate node to a clock phase now.
- **Slow-corner headroom, third attempt (feasibility study without the clocked gate).** The charge per cycle into OUT held at 7 and 8 V was measured at ss, 1.62 V, -40 C with the pump alone and ideal phases through 10 Ohm, 4 us from a chain started near its level. With M1 25 um and M3 30 um the charge peaked at 60 fF of C_LK (7.73 pC at 7 V, 4.64 pC at 8 V), fell to 5.5 pC at 7 V by 180 fF, and collapsed under 45 fF (1.5 pC at 7.5 V with 40 fF). A wider M3 lost charge (3.8 pC at 8 V with 60 um, 3.75 pC with 90 um), because its drain adds to the gate node. A wider M1 lost more (2.4 pC with 35 um), and 14 um gave 5.25 pC at -40 C but only 4.0 to 4.5 pC at 125 C against 5.0 to 5.6 pC with 25 um. A non-overlap gap of 0.3, 1.5, 3 and 5 ns gave 5.20, 5.06, 5.12 and 4.88 pC, so the gap was left as the clock generator makes it. The pump now has M1 18 um, M3 20 um and a bank of 60, 80, 100 and 120 fF, which gives 5.07 pC at 8 V at -40 C (CODE 0) and 5.21 pC at 125 C (CODE 2), against about 5.25 pC of load and divider. The slow unregulated output therefore sits near 7.9 V, above the 7.6 V of the specification and short of the 8.0 V aimed at.
- **Start-up at slow took 10.25 us with the reset code.** CODE 0 gives the most charge at 7 V at slow, so it is the reset code, but it is the slowest code to bring OUT up, and the 40 pF on-chip output capacitor held 28% of the start-up charge. The capacitor (two 80 pF MIMs in series with their resistor pair) was removed from the pump and from the Dickson pump. Start-up at slow is 8.09 us, ripple at fast 183 mV against 127 mV before, and the core lost 107,000 um2. Superseded in part: OUT has 20 pF of its own again since the ripple at fast silicon and -40 C (below).
- **Gates and leak nodes below -0.3 V in the first cycles after EN (first and second attempts).** Holding both delayed phases high from EN, so that the pump starts as a pMOS Dickson, did not keep GT and D up. With the leak held off the output switch's gate still fell to -0.47 V at slow and -0.50 V at tt, because node 6 pulls it down through M1's gate capacitance while OUT is near 0 V and M3 never sees node 6 a threshold below OUT. The first leak after the hold brought the dip back (-0.70 V at tt, -0.81 V at slow), and the hold delayed start-up by about 0.55 us per us of hold at tt and stopped the pump altogether at slow. The hold was not built. The resized pump above still reaches -0.77 V (GT) and -0.76 V (D) at slow in `startup_gates`, with the deepest dips at the output switch and stage 4 within 300 ns of the first enabled cycle. The case stays open.
- **Gates and leak nodes below -0.3 V at start-up (third attempt, a hold released by OUT).** With an ideal detector in a study copy, the delayed phases were held high until OUT passed a threshold, and a capacitor from GT to node k+1 (allowed in the L type) diluted the coupling of node k into the gate, with the banks scaled up to keep the gate drop. The hold alone still left -0.70 V at the output gate and -0.54 V at stage 4 at tt, because the falling node k couples the gate down by about 1 V while the leak shares it with a freshly reset D. Opening the leak switches during the hold kept the gates up but OUT reached only 0.10 V in 6 us. 0.2 pF from GT to node k+1 on every stage with the banks 1.8 times larger met -0.3 V at tt (-0.18 V GT, -0.21 V D) but cut the reset code's charge at slow to 5.15 pC, under the 5.3 pC floor. Rebalanced (0.1 pF and banks 2.3 times on stages 1 to 5, 0.2 pF on the output switch) the slow charge came back to 8.19 pC at CODE 0, but the first leak after the release brought the dip back (-0.41 V at tt CODE 3, -0.80 V at slow CODE 3), and the held pump climbs so slowly that a later release costs start-up at slow. No configuration met both the dip and the slow charge, so none was built. A release threshold per stage was not tried. The rows stay open after three attempts.
- **Node 1 high level 3.04 V against 3.3 V.** Node 1 already refilled to 1.80 V through the input switch, so a wider switch (two 150 um halves, 2.979 V at tt on the schematic) and a faster gate reset (M3 30 um, 2.979 V) changed nothing and added reverse charge. The level is set by the droop of node 1 as it hands on about 15 pC into 20 pF. XC1 went to 60 pF (27 units) with a P1 driver of three times the others, which keeps 2 ns edges. Node 1 now reads 3.39 V at tt, and the slow charge rose from 8.40 to 9.18 pC a cycle (extracted pump, `stage_onestage` in the CI run at a66f25b), and start-up at slow fell from 8.09 to 6.94 us. CODE 1 is now the best code at slow by 0.6%, so it is the reset code. Superseded: the bank was resized from the C_LK sweep, below, and CODE 0 is the reset code.

- **Drawn wiring that no simulation saw.** The pump's global nets ran on 0.5 um met2 tracks with every pin at the left edge: 139 Ohm on P6, 108 Ohm on OUT and 33 Ohm on each midpoint, which cost 18 to 23% of the charge per cycle when added by hand, since extraction takes capacitance only. The final two stages of every plate driver moved into the pump beside their plates, the plates reach their drivers and the nodes their stages on met3 and met4 straps, and the layout script writes each strapped net's worst-path resistance (under 5 Ohm). With those resistances added to the pump schematic at every connection the one-stage charge falls by 1.2 to 2.9% (`make wiring-check`).
- **The drivers made the extracted pump three times slower.** Drawn with 24 um fingers, the eight drivers came out of extraction as 568 transistors, and the one-stage bench took 6.6 minutes at tt against 2.0 minutes before. The final devices are now drawn in fingers of up to 94 um (the kit's bins stop at 100 um) and the stage switches in two fingers, so the pump extracts to 258 transistors. The input switch's fingers are 12.5 um, since Magic's latch-up rule wants every p+ diffusion within 15 um of a well tap.
- **The final nMOS drains floated in the first tall driver.** The drain stripes were extended to the output bus from the height of the taller pMOS, which left a gap above the shorter nMOS. LVS found it; each stripe now starts at its own device's top.
- **The C_LK bank did not bracket the optimum.** With the clock generator driving, the charge at 7.0 V still rose from CODE 2 to CODE 3 at tt and fast, and codes 1 to 3 lay within 0.3% at slow, so a fixed CODE 3 passed the calibration row everywhere. The sweep of the strapped and extracted pump (`make bank-sweep`) put the optimum near 100 fF at slow -40 C, 200 fF at tt, 220 fF at slow 125 C and 340 fF at fast, with a cliff under 80 fF at slow -40 C. The bank is now 120, 180, 420 and 480 fF, with CODE 0 as the reset code, and it is drawn as a grid of unit MIMs with a dummy ring.
- **The sweep's resized bank had no model under 40 fF.** Its reset switches were scaled with the unit count, and one unit of a six-unit segment gave 0.33 um, under the kit's 0.42 um. A reset switch is now only ever scaled up.

- **Ripple of 254 mV at fast silicon, 1.98 V and -40 C, against 250 mV.** One enabled cycle of the strongest pump moved about 24 pC into the 101.5 pF on OUT, 235 mV, and the comparator, which decides once a cycle, let OUT droop up to one more cycle (about 51 mV) before the pulse landed. The sign-off's fast corner is hot, where the pulse is smaller (214 mV then), so no run had looked there, and the regulation bench opened its 2 us window 0.6 us after its warm start, before the limit cycle had settled: it read 241 mV there, against 251 to 256 mV in every 2 us window from 1.6 us on and 259 mV over 6 to 12 us of a run from zero. Full regulated runs now open their window at 2.0 us, a row of the project's own holds the ripple at fast -40 C, and it read 254.2 mV (CODE 1) on that circuit. The fix is 20 pF on OUT inside the pump, two 40 pF MIMs in series with their midpoint resistors like the stage pairs, drawn beside C6: 208.1 mV at fast -40 C (`regulation`, the fixed window) and 208 to 210 mV over 2 and 10 us windows of a 12.6 us run. Start-up at slow went from 4.69 to 5.23 us, and the core from 0.386 to 0.466 mm2.

## Benches

- **Regulated mean moved by 0.3 V with the time step.** Trapezoidal integration took the strobe of a quiet cycle in one or two steps and the StrongARM resolved the wrong way by up to 20 mV of input, so the comparator showed 20 mV of false hysteresis only while the pump was idle. The benches use Gear integration, after which the wrong decisions are all under 1 mV, the comparator's own offset.
- **Trim search read 7.12 V for a code that gives 7.01 V.** Stepping TRIM within one run upset FB for about 2 us because the compensation capacitors hold the old ratio until the 2 MOhm string recharges them. Each trim code is now a run of its own from EN, and the search predicts the other codes from the divider's tap ratios.
- **Pump bench sink drew 150 to 180 uA above 8 V.** Drain-to-substrate current of the cascode. The whole-circuit benches use a behavioural 100 uA sink that stops at 0 V.
- **CI took 156 to 161 core-minutes against its budget of 150.** The runs from zero ran to 11 us whatever the start-up took, every corner and sample ran a check of its predicted trim code, and the 1 ns print step held ngspice to small steps between edges. The runs from zero now end once OUT has held in its band for 0.5 us, the trim is checked by a run only at the production point, the print step is 2 ns, the unregulated windows are shorter and the gated run starts near its level. CI then took 134.3 core-minutes.
- **The clock generator's self-check failed on fast plate edges.** With the pump's own drivers and plates as its load, the plate edges take about 0.2 ns, because a plate's node floats until its switch turns on and the driver sees only the parasitics. The self-check's 1 ns floor on those edges had been set for grounded MIM loads and was dropped; the 3.5 ns ceiling stays, and the bench now starts the chain near its level so every plate carries its charge.
- **CI went to 159 core-minutes with the drivers in the pump.** The extracted pump held 280 transistors, the start-up bench now runs to the last dip, and the clock generator's bench simulated the pump with 20 ps steps. The clock generator's bench now steps up to 0.1 ns (the same edges within 20 ps at a fifth of the CPU), the final nMOS of each driver is drawn in two fingers and CODE1's leak switch in two, so the pump extracts to 258 transistors, and the unregulated bench starts between its two temperatures' outputs. CI then took 141.6 core-minutes.
- **The regulation bench counted bursts, not enabled cycles.** It counted the rising edges of PUMP_ON, which stays high over consecutive enabled cycles, so a weak code that pumps in bursts looked like the best one: at slow CODE 3 showed 12 edges in 2 us against CODE 0's 20, while a 10 us run of CODE 3 needed 6 to 7 bursts every microsecond and the model's long run put CODE 3 31% behind CODE 0. The bench now samples PUMP_ON at every rising CLK edge, as the calibration logic does, and judges the codes on that count.
- **The reverse charge into VDD lost its meaning.** The one-stage bench took it from the supply current, which now also feeds the plate drivers inside the pump. The figure was dropped; node 1's high level still covers the input switch.
- **Two cases of the calibration testbench assumed the reset code was CODE 1.** They counted on the first code tried being the weak one. They now name RESET_CODE, and the weak code of the never-regulates case is the reset code.
- **Ripple over the limit at fast, 258 mV at an unjudged code and then 294 mV at a judged one.** The time step was allowed to grow to the 2 ns print step, and in a quiet cycle the simulator then took the strobe in so few steps that the StrongARM resolved the wrong way with up to 12 mV at FB. The comparator alone, fed the same FB, REF, supply and strobe waveforms with fine steps, decided right every time. Steps are now held to 1 ns, which gives 172 mV at that point for 11% more CPU. The regulation bench now counts every decision of its full runs against FB - REF less the comparator's offset at the corner (`review_comparator_decisions`): at fast with TRIM 8 it counts none with 1 ns steps, and 4 of 160, the worst at 8.3 mV, when the steps are allowed 2 ns.

## Calibration sink

- **Sink current swung from 70 to 210 uA with OUT.** With the stacked nMOS taking 5 to 8 V, the kit's impact-ionization model sent 30 to 60% extra current from OUT into the substrate. A 31.5 kOhm res_high_po between OUT and the stacked device now takes most of the voltage while the sink is on, so the device sees under 6 V, and with the sink off it drops nothing. The sink holds 90 to 109 uA from 5 to 8 V at every corner.

## Model

- **(Superseded by the slice model below.) Model 0.2 to 4.4 V above the transistors' unregulated output.** The effective step and series loss were fitted to the charge per cycle with OUT held at 6.5 and 7.5 V, but the charge falls faster above 7.5 V, so the line through those two points reached zero charge near 14.6 V at tt where the transistors stop at 10.3 V. The pulse runs now hold OUT at 7.0 V, the regulated level, and near each corner's unregulated output (10.2, 8.8 and 11.2 V at tt, slow and fast).
- **(Superseded.) Model still 90 to 110 mV low at tt after the move.** Five settling cycles left the chain's charge rising by 5% in two cycles near the unregulated level. The runs at the upper level now settle for nine cycles, and the error fell to about 5 mV at every corner.
- **(Superseded.) Transistor runs of the agreement bench took three rounds.** They started from the chain table of the unregulated bench and drifted by 40 to 50 mV/us. They now start from the chain at the end of the same code's pulse run near the unregulated level, and one round suffices.
- **The agreement row was met on its own fit point.** The upper level of the two-level fit was typed from the transistors' unregulated outputs, and the transistor runs started at the model's answer, so the 5 mV agreement said nothing about prediction. Between the fit points the charge was 2.8 to 3.8% low at tt and the start-up 34% fast. The model now steps the six nodes one half cycle at a time, with each switch's charge against its on-drop taken from slice runs between forced nodes at fixed levels (2, 5.5 and 9 V, the same at every corner), and every transistor run starts from its own fixed guess.
- **The first slice runs took 16 CPU-minutes each.** Nodes forced to levels up to 12 V against a 1.8 V supply defeated the operating point, gmin and source stepping failed, and the transient operating point crawled. The slice runs now start from zero with `uic`, since every node is forced anyway.
- **The model's ripple ran 30 mV above the transistors'.** Each pulse reached OUT as one step, so the peak missed the load current drawn while the switch conducts. The output switch's charge now reaches OUT sub-step by sub-step over the phase's on-time, from its measured delay after the falling clock edge; the ripple at tt fell from 197 to 176 mV against 166 mV on the transistors.
- **The model's start-up read 24% fast.** The testbench took the last instant that OUT itself left the band, while the transistor benches take the mean over the trailing microsecond. The testbench now uses the same trailing mean, and the error at tt is 3 to 5%.
- **The model misses the locked agreement row at slow and fast, 211 and 198 mV.** The slice holds its nodes stiff through 10 Ohm, so a larger bank's stronger gate drive shows in full, while in the pump most of a transfer is charge sharing and the larger bank's leak and turn-off loss dominate. With OUT held at 7.0 V the stages' sum is within 0.4% of the whole pump for CODE 0 and 1 at tt, but 6.6 and 8.1% high for CODE 2 and 3 there, 22 and 27% high at slow, and 7 to 8% low for CODE 0 and 1 at fast. The row stays open with its figures.
- **A slice with floating nodes ranked the codes but lost too much charge.** As a second attempt, the measured switch's two nodes floated on their own 20 pF while it conducted and were reset to their levels in the other half cycle, and the model took the charge straight from the table at the drop at turn-on. The codes then came in the transistors' order at tt (enabled shares within 1.7 points), but the charge at 7.0 V was 3.5 to 5% low at tt and 7 to 26% low at slow, and the unregulated output at tt 280 mV low, so the locked row was missed at tt as well. The stiff slice was kept; the floating one is not in the project.
- **A slice whose middle nodes were left to the switches missed at slow as well.** As a third attempt, only the outer nodes were held, the two nodes of the measured switch floated on their own capacitors throughout, and the level and drop at turn-on were sampled from the run. The codes came in the transistors' order at tt and slow, but the charge at 7.0 V was 10 to 13% low at tt and 19 and 24% low for CODE 2 and 3 at slow, and the unregulated output at slow 264 mV high. The step after each change of level also needed more than six cycles to settle, which doubled the slice's CPU. The stiff slice stays; the row is open with its figures.
- **The model's enabled share missed its 3 points at tt by one count.** In the model's own 80-cycle window CODE 3's share fell from 0.3375 to 0.3250, 3.75 points under the transistors' 0.3625, once the model's loads were brought to each event and the slice's output node was parted from the bench's OUT and its 100 uA load, changes that moved its held charge by under 0.2%. Over 80 cycles each side moves in steps of 1.25 points, so the model's share is now its own over 2000 cycles, where it is 0.3330 for CODE 3: 2.95 points, met by 0.05. The transistors' window stays at 80 cycles, so the row holds the model within one of their count steps and no closer.
- **The model's ripple is 31 mV high at slow.** In 2 us windows (40 cycles) the peak-to-peak of both the model and the transistors turns on a few cycles, and the model's output charge reaches OUT in sub-steps of the on-time. With twelve sub-steps the fast corner was 36 mV low as well; eight sub-steps, taken to save CPU, left it within 15 mV. The row stays open with its figures.
- **The model's enabled share missed its 3 points at tt by one count again.** With OUT's capacitor and the regulated window moved to 2 to 6 us, the transistors counted 30 enabled cycles of 80 for CODE 3 (0.375) against 29 before, and the model's long-run share stayed at 0.3335: 4.15 points. Runs of 22 us at tt count 0.3675 over 400 cycles for CODE 3 both with and without OUT's capacitor, so the capacitor did not move the share and the model is 3.4 points low. The row was met before only by the count of its window; it is open, with the model's strength at CODE 2 and 3 (its stages' sum) as the cause.


## CPU

- **CI took 184 core-minutes with the predicting model.** Every model bench makes its own slice runs at each corner, so regulation, model_agreement and calibration each simulate the four codes' slices, and the tt regulated windows grew to 4 us for the enabled share. Halving the slice's drivers or its settling changed its charges by 4 to 10%, so neither was kept. The slice now steps up to 5 ns between edges, the model integrates in eight sub-steps, the agreement's transistor runs start from a guess made from their own charge a cycle, and the regulation bench runs slices only for the codes it judges away from tt. CI then took 164.6 core-minutes, still over its 150, and the overrun stays on the pending list.
- **CI took 164.6 core-minutes, still over its 150.** Three benches made the same slice runs at each corner, `regulation` ran the comparator's offset bench twice, sign-off ran up to eight points at once while each bench ran up to eight simulations, and the calibration's model runs stepped OUT every nanosecond. Eight slices side by side on the eight cores took 38 s each against 29 s alone, and 45 s in that CI run. Each block run is now kept under a digest of its inputs (`benches/blockstore.py`) and made once by the first bench that asks, the slice reads the clock generator alone so that a planted fault elsewhere in the netlist does not remake it, every bench's simulations share one slot a core, and the model brings OUT to each event instead of stepping it, so that the calibration refreshes its port once a half cycle and counts its eight window phases in one run. CI then took 146.0 core-minutes, and 137.6 once the slice read the clock generator alone, with the 200 uA comparison at slow 125 C added.
- **The same CI then took 151.3 core-minutes.** At 7ac08e6, with runs no different from those that took 137.6, every bench's ngspice time rose by 5 to 30% with what ran beside it: eight simulations at once on the eight cores cost each of them a third more CPU than one alone. The benches now share a slot for every two cores, and at least two, and the command benches may take 90 minutes while they wait. CI then took 128.4 core-minutes in 31.9 minutes.
- **CI took 30.8 to 31.7 minutes of wall time against its 30.** OUT's capacitor came with regulated windows that open at 2 us and a regulated point at fast -40 C, eight simulations ran at once instead of four, and sign-off started the project's rows only once every locked point had started, so the 28 us enable-cycle run began after 15 minutes and ended the run nearly alone, and the function deck's 7.5 us run from zero ran again under the planted trim fault after everything else. With more points started at once (twelve) the simulations slowed one another further and CI took 31.5 minutes. The point at fast -40 C now makes only its regulated runs, the project's long single runs come first among its rows, and the function deck starts near regulation like the command benches (7.014 V against 7.013 V from zero). CI then took 26.8 minutes and 186.7 core-minutes, and 25.3 minutes and 178.0 core-minutes once the block-run store had moved into each run's own folder.

## Calibration logic

- **The flow found two untimed paths.** CAL_OK, added after the logic's review, had no output delay in the constraints, so the timing check refused the run. Both output-delay lines now name it.


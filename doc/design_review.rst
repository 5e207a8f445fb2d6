Filkor design review
====================

The plan was reviewed before any circuit was designed, by reviewers who had only the specification
and the plan. They worked concrete cases by hand and reported the faults they could show. The plan was
fixed for each finding below and no requirement was eased. The last column gives the run that covers
each finding and its result so far. Results are from the schematic (no extracted layout yet) and name
the bench that made them.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it, and its result so far
   * - 1
     - The C_LK charge comes out of C_G alone, so an oversized bank collapses GT and D toward 0 V
       and gives M1 7 to 8 V of Vsg.
     - high
     - Bank sized by equation 1 for the real C_G, two-diode clamp from node k to GT that holds Vsg
       near 2.7 V.
     - ``stage_onestage`` at tt and fast, every CODE. The bank is 180 fF plus 10 and 20 fF, sized by equation 1 for a gate node of 0.38 pF (0.2 pF was assumed in the plan). Gate drop 1.89 to 2.09 V at tt against 1.91 to 2.12 V from equation 1, largest Vsg 2.94 V at tt and 3.18 V at fast. Least GT and D reach -0.68 and -0.70 V at tt (-0.51 and -0.57 V at fast) during start-up while OUT is below about 1.6 V, so this is still open; settled they stay above -0.2 V.
   * - 2
     - A stopped clock let the delayed phase fall with the leak switch off, pushing D to -VDD.
     - high
     - DPHA and DPHB fall a fixed delay after the opposite phase rises and rise as it falls, so both
       stay high while the clock is stopped.
     - ``gated`` at tt, one cycle on and three off, every CODE. Met: least V(D) -0.11 V, an isolated pulse carries 0.979 to 0.986 of a continuous cycle (12.3 pC against 12.55 pC).
   * - 3
     - The input switch never turns off cleanly because its source never falls.
     - high
     - Own input subcircuit, M3 gated by PHA, two 100/0.5 um devices and a fixed leak.
     - ``pump_unregulated`` at tt, every CODE. Node 1 averages 3.17 V while PHB is high (target 3.3 V), so this is still open. The reverse charge through the input switch is 0.12 to 0.35 pC a cycle, under the 1 pC target.
   * - 4
     - With EN low the chain holds its charge while the load drains OUT, overstressing the output
       switch and the well bias.
     - high
     - Forward diode-connected pMOS across every switch in its own well, and a bench load that stops
       at 0 V.
     - ``enable_cycle`` at tt: EN high, low for 20 us, high again. Met: least margin 1.22 V (M3 of stage 5, 4.28 V of Vgs), OUT drains to 0 V and the chain follows it.
   * - 5
     - A trim multiplexer at 1.2 V has no gate drive, so the tap settles in 20 to 50 ns and the
       kickback dips it.
     - medium
     - One fixed tap, nMOS trim switches at the VSS end, compensated divider (1 pF from OUT, 5 pF to
       VSS, trimmed with the string), strobe 10 ns after CLK rises.
     - ``divider_step`` at tt, slow and fast, every TRIM code. Met: worst tap error 0.17, 0.19 and 0.10 mV at tt, slow and fast.
   * - 6
     - Ripple at fast has no margin, and the calibration picks the code with the largest pulse.
     - medium
     - 40 pF on OUT, output switch as strong as the inner ones, every CODE run at each point without
       mismatch and the worst printed.
     - ``regulation`` at every corner and CODE, design target 230 mV. Worst over the codes 111 mV at tt and 135 mV at fast, under the 230 mV target. At slow the run ends before start-up, so its 1282 mV is the ramp and the row stays open.
   * - 7
     - The unregulated budget left out the divider, the low MIM corner and the output switch at 125 C.
     - medium
     - 2 MOhm compensated divider, strong output switch, budget recomputed.
     - ``unregulated`` at slow, -40 and 125 C, every CODE. 7.51 V at -40 C (CODE 0, still rising at the end of the 20 us run) and 7.66 V at 125 C, so -40 C is still open.
   * - 8
     - The power budget left out about 0.5 mW of C_LK drive, leak charge and well swing.
     - low
     - Budget recomputed.
     - ``regulation`` supply_power row at tt. Met: 2.66 mW at tt, worst code.
   * - 9
     - A four-run binary trim search can leave a whole 0.5% step.
     - low
     - The search runs the nominal code, predicts every code from the divider's tap ratios, runs the
       predicted code, and runs a neighbour whenever it is predicted closer to 7.00 V.
     - ``regulation`` bench log. Each log names the chosen code and both neighbours, measured or predicted from the tap ratios. One tt sample first oscillated between two codes, because the prediction of a measured code differed from its measurement by a few mV. The search now compares measured codes directly.
   * - 10
     - The CPU budget rested on an untested run time.
     - low
     - None needed at review.
     - CPU time of one regulation point, in the regulation bench log. A regulation point at tt without mismatch took 1089 s of ngspice time (one trim run and four 13 us corner runs), 1425 s at slow (two trim runs). The whole sign-off took 330 core-minutes and 48 minutes on 8 cores, above the 30 minutes aimed at.
   * - --
     - At ss and -40 C, VTN + abs(VTP) of the comparator is above the supply, so a small input may
       resolve slowly.
     - (no fault shown)
     - Weak always-on pMOS keepers on the latch outputs.
     - ``comparator_resolve`` at tt, slow and fast with a 0.1 mV input. Met: 3.8, 6.1 and 2.5 ns at tt, slow and fast.


Calibration load
----------------

A second review of the plan found that the start-up calibration has no defined load. With only the
3.5 uA divider on OUT, a 256-cycle window sees about three pulses per code, so the codes tie or are
ranked by where a pulse falls in the window. The case holds for the plan. The proposed change adds a
switched on-chip sink of about 100 uA on OUT, turned on by ``filkor_cal`` during calibration. That
change was reviewed in its own right, by a reviewer who had only the specification and the changed
plan, before any design work on it:

.. list-table::
   :header-rows: 1
   :widths: 3 45 8 44

   * - #
     - Failing case
     - Severity
     - Fix to take into the design
   * - C1
     - CAL_LOAD comes from ``filkor_cal`` beside ``filkor_top``, which gains no port, so the switch gate
       floats in every transistor bench. Floating on, it sinks up to 100 uA and the power row reaches
       3.56 mW.
     - high
     - ``filkor_top`` gets a CAL_LOAD input, tied low in the transistor benches, and the switch gets
       a pull-down.
   * - C2
     - Calibration takes at least 4 x 12.8 us, longer than the 10 us start-up row. If the 100 uA
       programming load is already on, the slow corner sees 232 uA against about 180 uA of pump
       capacity and OUT settles near 6.0 V, so every code counts 256 and the ranking is lost.
     - high
     - Calibrate under the load that is present without adding the sink when the host load is on,
       or give a CAL_DONE output and start the start-up row after it. A bench case runs both loads at
       slow.
   * - C3
     - At fast the sink draws about 84 uA, so a window counts about 49 pulses and a code up to 4.9%
       worse can win, and the ranking is done 19% to 26% away from the 100 uA that the row judges.
     - medium
     - A 1024-cycle window (about 195 counts), and the calibration bench sweeps the sink by its
       spread at every corner and judges at 100 uA.
   * - C4
     - No settling time is given. If the first window opens during start-up, the first code also
       counts the charge that brings OUT up (+58%) and can never be chosen.
     - medium
     - Open the first window only after the first ABOVE plus a stated number of cycles, checked in
       the calibration bench.
   * - C5
     - With the switch off its drain sits at OUT, up to about 10.9 V in an unregulated run at fast,
       over the 10.5 V rating.
     - low
     - Stack a second nMOS with its gate at VDD.

The reviewer worked these cases without finding a fault: the divider alone gives about three pulses
per window, the typical corner resolves 2.9% with the sink, the droop when the sink turns on is
47 mV, the overshoot when it turns off is one pulse, the sink's stress in regulation is 7.4 V, the
loop's 50 ns cycle is far faster than the sink's 9.8 us time constant, and the divider and trim are
unchanged.


The five cases are designed in as follows, with the runs that cover them:

.. list-table::
   :header-rows: 1
   :widths: 3 50 47

   * - #
     - As built
     - Run that covers it
   * - C1
     - ``filkor_top`` has a CAL_LOAD input, tied low through 1 kOhm in every transistor bench, and a
       weak nMOS (0.42/20 um, gate at VDD) pulls it down inside ``filkor_calload``.
     - ``calload``: under 1 nA into OUT up to 10.9 V with CAL_LOAD low or open, at every corner.
   * - C2
     - The logic calibrates under the sink alone and raises DONE, with CAL_OK, when it is finished.
       The host applies its load after DONE.
     - ``calibration`` calibrates without host load and judges under 100 uA. ``make model-sweeps``
       also calibrates with 100 uA of host load present, at every corner.
   * - C3
     - A 1024-cycle window.
     - ``calibration`` at every corner, and the sink at 0.8, 1 and 1.2 times its level in
       ``make model-sweeps``.
   * - C4
     - Each window opens 64 cycles after the first ABOVE under its code.
     - ``cal_logic`` checks the settling against its own scoreboard.
   * - C5
     - An nMOS with its gate at VDD is stacked on the sink, with a 31.5 kOhm resistor from OUT
       (see the failure notes).
     - ``calload``: least rating margin 0.55 V (slow) over its sweeps, which take OUT to 10.9 V with
       the sink off.

Calibration logic
-----------------

The plan of ``filkor_cal`` was reviewed on paper before any RTL was written, by a reviewer who had
only the specification and the plan with the calibration logic added. The plan then calibrated on
every rising EN, over codes 0 to 3, and raised DONE alone at the end.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - L1
     - Every EN recalibrated. Each calibration costs about 4,500 cycles (225 us) while the output
       regulates within 4 to 7 us, so a host that gives each program operation its own EN would
       spend most of its time calibrating, or never see DONE.
     - medium
     - Calibrate on the first EN after reset. The result holds until RST_N, and later EN edges
       reuse it.
     - ``cal_logic``, case of EN pulsing after DONE.
   * - L2
     - The stock flow times only the typical Liberty, so the slow and fast slack and the 5% derate
       would never be seen.
     - medium
     - The flow runs with both corners (CORNERS slow fast), and the bench times the routed design
       once per corner with the routed parasitics and the derate in the constraints.
     - ``cal_flow``.
   * - L3
     - With every code dropped, DONE rose exactly as on success. With the host load applied early at
       slow the demand is 10.2 pC a cycle against 9.18 pC at best, so the host would program from
       OUT below 6.86 V.
     - low
     - A CAL_OK output, high with DONE only when a code was kept.
     - ``cal_logic``, case of no code regulating.
   * - L4
     - A reset released while EN was already high gave no rising edge, so the logic waited forever.
       EN also fed the state and counters with no synchroniser.
     - low
     - Start on the EN level while idle, a two-flop synchroniser on EN, and a reset released
       synchronously.
     - ``cal_logic``, reset in every state.

The reviewer worked these cases without a fault: a reset in each state, EN dropping in a window, a
code that cannot regulate after one that can (dropped within about six cycles of its window), a code
that never reaches ABOVE (its time-out is seven times the slow start-up), ties, the slow corner's
0.55% margin between codes 0 and 1, the count's resolution (one count is at most 0.36%, from 275
counts at fast to 600 at slow), the counter widths, the sampling of PUMP_ON and ABOVE (25 ns of setup
each), and a calibration time of 205 to 422 us. A load that changes during calibration can pick a
code 17% worse at fast, so the result holds only when the host applies its load after DONE. The
datasheet states that rule. The codes are now taken from the reset code on (1, 2, 3, 0), so start-up
runs under the reset code, which the start-up row already covers.

In the CI run at bb35b40 ``cal_logic`` passes all eight of its cases and the reset test, and
``cal_flow`` routes the logic with 19.74 ns of setup slack, 0.20 ns of hold slack and no violation.


Review of the whole circuit as first landed
-------------------------------------------

Once the whole circuit regulated at tt and fast, its netlists, benches and pending list were read
and runs were made outside CI. The plan for the next steps (corners, layout, model, calibration)
was then reviewed by a fresh reviewer with the specification, the plan, the netlists and the failure
notes (F1 to F5), and those findings were folded into R1 to R7. Figures below name their bench and
say whether the pump was the schematic or the extracted layout; SIGNOFF names the sign-off run of
both configurations that CI makes.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it, and its result
   * - R1
     - The 0.14 pF capacitor from GT to DY was a clocked gate drive (the LC type), about 40% of the
       gate node, so the leak's own drop was diluted.
     - high
     - No capacitor from a gate node to a clock phase. M1 18 um and M3 20 um, bank resized for the
       smaller gate node. The hybrid's figures are in the failure notes.
     - ``stage_onestage`` at tt, slow and fast prints the gate drop of stage 3 at turn-on for each
       code beside equation 1 with a 0.2 pF gate node (Extracted pump, CODE 0 to 3: 1.92 to 2.35 V at tt against 0.82 to 1.64 V from equation 1, 2.13 to 3.00 V at slow against 0.69 to 1.37 V, and 1.06 to 1.53 V at fast against 0.97 to 1.93 V. The measured drop also holds the gate's coupling to node k+1 falling at turn-on, and the clamp diodes stop it near 2.7 V of Vsg (2.49 to 2.76 V measured), so equation 1 only follows it at fast).
   * - R2
     - The bank of 180 to 210 fF spanned 8%, so every code gave nearly the same charge and the
       calibration had nothing to choose.
     - high
     - Bank of 60, 80, 100 and 120 fF in 20 fF units. The best code moves from CODE 1 at slow to
       CODE 3 at tt and fast, and the end codes lose more than 5% against the best at fast.
       The reset code is CODE 1, the best at slow since node 1 took 60 pF (CODE 0 before).
     - ``stage_onestage`` at tt, slow and fast, charge per enabled cycle into OUT held at 7.0 V
       (Extracted pump, CI run at a66f25b: 9.13, 9.18, 8.91 and 8.83 pC at slow (best CODE 1), 13.00, 13.72, 14.06 and 14.26 pC at tt and 13.56, 14.81, 15.73 and 16.28 pC at fast (best CODE 3). CODE 3 loses 3.8% at slow and CODE 0 loses 17% at fast, so the slow end no longer spans 5%). The table is in the datasheet.
   * - R3
     - The slow corner had no headroom: 7.2 to 7.8 pC a cycle at 7 V, 7.51 V unregulated at -40 C,
       6.86 V first reached 10.8 us after EN.
     - high
     - Third recorded attempt (failure notes): bank, M1, M3 and gap studied at slow -40 C with the
       charge at 7 and 8 V. Design targets were start-up at slow within 8 us and the unregulated
       output at slow at least 8.0 V at both temperatures.
     - ``unregulated`` and ``pump_unregulated`` at slow, ``regulation`` start-up at slow (Met for the rows and the design targets, CI run at a66f25b, extracted pump: unregulated at slow 8.86 V (-40 C) and 8.54 V (125 C), 8.86 V in the drawn pump's own configuration, start-up at slow 6.94 us. The 40 pF output capacitor was removed (10.25 us with it, 8.09 us without), and node 1 took 60 pF, which raised the slow charge from 8.40 to 9.18 pC a cycle. Node 1 now reaches 3.39 V at tt against its 3.3 V target).
   * - R4
     - GT and D of the output switch reach -0.7 V while OUT is below about 1.6 V, which forward-biases
       the leak switches' drains into the substrate.
     - medium
     - Three attempts are in the failure notes: the delayed phases held high for a time after EN, the
       resized pump, and a hold released by OUT with capacitors from GT to node k+1 and larger banks.
       The last met -0.3 V at tt but cost the slow corner its charge (5.15 pC against 5.3 pC), and
       once rebalanced for charge the dip came back at the first leak after the release. Still open.
     - ``startup_gates`` at tt, slow and fast, every code, rows ``review_gate_low`` and
       ``review_leak_node_low`` (Missed, CI run at a66f25b: -0.72 V at tt, -0.81 V at slow and -0.40 V at fast for the gates, -0.69, -0.80 and -0.45 V for the leak nodes, extracted pump, on the pending list).
   * - R5
     - The 13 us regulation run opened its window at 9 us whatever the start-up took, so the slow
       mean was taken on the ramp.
     - medium
     - Every window opens once the 0.5 us mean of OUT has entered the 2% band and stayed. A run that
       never settles fails with its reason and prints no figure.
     - ``regulation`` at every corner (Every judged run settled before its window. Means 7.018, 6.989 and 6.995 V at tt, slow and fast, extracted pump, CI run at a66f25b).
   * - R6
     - The unregulated figure was taken while still rising at 97 mV/us.
     - medium
     - The bench prints each code's drift over its window and fails above 10 mV/us. Runs start from a
       table of node voltages, checked once against a 40 us run from zero at slow 125 C (8.100 V
       from zero against 8.107 V warm, 6 mV apart, schematic).
     - ``unregulated`` and ``pump_unregulated`` logs (Drift of every code under 10 mV/us at the end of each run. The warm start's first guess drifted 11.5 to 13.2 mV/us in one version and the bench failed as it should).
   * - R7
     - CI took 330 core-minutes, more than a 2-core machine can run in 120 minutes.
     - high
     - Trim predicted from one run and the divider's tap ratios, checked by a run only at the production
       point. Runs from zero only at the judged codes, and they end once OUT has held in its band for
       0.5 us. Samples, trim runs, code runs and the gated run start near their level from a table of
       node voltages. Only needed nodes saved, a 2 ns print step, shorter unregulated windows.
     - CPU of each bench in the README (134.3 core-minutes and 26.8 minutes on 8 cores for the whole CI run at a66f25b with the extracted pump, within the 150 budget; 160.9 and 156 core-minutes in the two runs before these cuts).
   * - R8
     - ``make test`` stopped with ``No module named pytest`` on a fresh machine.
     - low
     - The test target installs pytest and NumPy when they are missing, as CI does.
     - ``make test`` in CI.
   * - F1
     - The L type without the clocked capacitor might not reach the slow rows.
     - high
     - Feasibility study first, stop rule of three attempts (R3).
     - As R3.
   * - F2
     - The start-up dip of GT and D is set by the sequence, not the sizes.
     - high
     - Hold the delayed phases high until the chain has risen. Runs showed the dip comes from node k
       pulling the gate down while node k+1 is low, with the leak off too, and a hold released by OUT
       did not keep both the dip and the slow charge, so the fix in the plan does not hold (R4).
     - As R4.
   * - F3
     - A bank that brackets the optimum has codes that fail at some corner, and a reset code that never
       regulates would lock the calibration out.
     - high
     - Rows judged on the reset code, the code with the fewest enabled cycles and codes within 5% of
       its count. Ratings on every code. Reset code CODE 1, the best at slow.
     - ``regulation`` and ``unregulated`` logs list every code and the judged ones. ``cal_logic``
       shows a code that never regulates, or every code, being dropped (CI run at bb35b40).
   * - F4
     - The model cannot rank the codes from the leak charge alone.
     - high
     - Charge per code at two output levels from block runs, the effective step and series loss
       fitted to them. The levels are 7.0 V and near each corner's unregulated output, since a fit
       through 6.5 and 7.5 V missed by up to 4.4 V (failure notes).
     - ``model_agreement`` at tt, slow and fast (Met, CI run at bb35b40: 4.9, 6.2 and 4.0 mV, with
       the model and the transistors ranking the codes alike at 7.0 V at every corner).
   * - F5
     - 150 core-minutes is not reached by the listed runs.
     - high
     - As R7. The extracted pump costs 22.4 s of one core per simulated us at slow against 17.3 s for
       its schematic without estimated loads.
     - As R7. With the model, the calibration and its logic, CI took 125.3 core-minutes at bb35b40.



Crossings of the ranges
-----------------------

Each block's shortest bench was run once outside CI (``make crossings``, ``benches/crossings.toml``)
at the four crossings, with the pump extracted. The pump then still had its 40 pF output capacitor,
which the one-stage bench does not see because it holds OUT at 7.0 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``clkgen_timing`` failures
     - ``divider_step`` tap error
     - ``comparator_resolve``
     - ``stage_onestage`` reset-code charge
   * - ss, 1.98 V, -40 C
     - 0
     - 0.14 mV
     - 3.6 ns
     - 16.7 pC
   * - ff, 1.62 V, 125 C
     - 0
     - 0.14 mV
     - 3.7 ns
     - 7.9 pC
   * - ss, 1.62 V, -40 C, high R and C
     - 5 (gap 3.9 ns, STROBE 16.5 ns after CLK, driver edges 3.6 ns)
     - 0.20 mV
     - 6.1 ns
     - 10.5 pC
   * - ff, 1.98 V, 125 C, low R and C
     - 3 (gap 1.23 ns, DPHx 1.8 ns after its phase, STROBE 7.7 ns after CLK)
     - -0.11 mV
     - 2.5 ns
     - 11.4 pC

The clock generator's RC timing follows the resistors and MIMs, so its own windows are missed where
the passives run against the transistors. The phases never overlap and the comparator keeps 8.4 ns to
resolve, but the whole circuit was not run at those crossings, so the case stands on the pending list.

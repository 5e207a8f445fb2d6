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
     - ``stage_onestage`` at tt and fast, every CODE. F1_RESULT
   * - 2
     - A stopped clock let the delayed phase fall with the leak switch off, pushing D to -VDD.
     - high
     - DPHA and DPHB fall a fixed delay after the opposite phase rises and rise as it falls, so both
       stay high while the clock is stopped.
     - ``gated`` at tt, one cycle on and three off, every CODE. F2_RESULT
   * - 3
     - The input switch never turns off cleanly because its source never falls.
     - high
     - Own input subcircuit, M3 gated by PHA, two 100/0.5 um devices and a fixed leak.
     - ``pump_unregulated`` at tt, every CODE. F3_RESULT
   * - 4
     - With EN low the chain holds its charge while the load drains OUT, overstressing the output
       switch and the well bias.
     - high
     - Forward diode-connected pMOS across every switch in its own well, and a bench load that stops
       at 0 V.
     - ``enable_cycle`` at tt: EN high, low for 20 us, high again. F4_RESULT
   * - 5
     - A trim multiplexer at 1.2 V has no gate drive, so the tap settles in 20 to 50 ns and the
       kickback dips it.
     - medium
     - One fixed tap, nMOS trim switches at the VSS end, compensated divider (1 pF from OUT, 5 pF to
       VSS, trimmed with the string), strobe 10 ns after CLK rises.
     - ``divider_step`` at tt, slow and fast, every TRIM code. F5_RESULT
   * - 6
     - Ripple at fast has no margin, and the calibration picks the code with the largest pulse.
     - medium
     - 40 pF on OUT, output switch as strong as the inner ones, every CODE run at each point without
       mismatch and the worst printed.
     - ``regulation`` at every corner and CODE, design target 230 mV. F6_RESULT
   * - 7
     - The unregulated budget left out the divider, the low MIM corner and the output switch at 125 C.
     - medium
     - 2 MOhm compensated divider, strong output switch, budget recomputed.
     - ``unregulated`` at slow, -40 and 125 C, every CODE. F7_RESULT
   * - 8
     - The power budget left out about 0.5 mW of C_LK drive, leak charge and well swing.
     - low
     - Budget recomputed.
     - ``regulation`` supply_power row at tt. F8_RESULT
   * - 9
     - A four-run binary trim search can leave a whole 0.5% step.
     - low
     - The search runs the nominal code, predicts every code from the divider's tap ratios, runs the
       predicted code, and runs a neighbour whenever it is predicted closer to 7.00 V.
     - ``regulation`` bench log. F9_RESULT
   * - 10
     - The CPU budget rested on an untested run time.
     - low
     - None needed at review.
     - CPU time of one regulation point, in the regulation bench log. F10_RESULT
   * - --
     - At ss and -40 C, VTN + abs(VTP) of the comparator is above the supply, so a small input may
       resolve slowly.
     - (no fault shown)
     - Weak always-on pMOS keepers on the latch outputs.
     - ``comparator_resolve`` at tt, slow and fast with a 0.1 mV input. FX_RESULT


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


The calibration logic is not built yet, so none of this is designed or simulated. The rules above
stand for it, and the calibration row, the cell and the review cases stay on the pending list.

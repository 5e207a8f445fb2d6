Filkor design review
====================

The plan was reviewed before any circuit was designed, by reviewers who had only the specification
and the plan. They worked concrete cases by hand and reported the faults they could show. The plan was
fixed for each finding below and no requirement was eased. The last column gives the run that covers
each finding and its result in the sign-off run at b032074, with the pump extracted and the other
blocks as schematics, and names the bench that made it. Where a fix was later replaced, the row says
what stands now.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it, and its result
   * - 1
     - The C_LK charge comes out of C_G alone, so an oversized bank collapses GT and D toward 0 V
       and gives M1 7 to 8 V of Vsg.
     - high
     - Bank sized by equation 1 for the real C_G, two-diode clamp from node k to GT that holds Vsg
       near 2.7 V.
     - ``stage_onestage`` at tt, slow and fast, every CODE (sign-off run at b032074, extracted pump): the bank is now 120 to 480 fF
       (V1), the gate drop of stage 3 at turn-on 2.55 to 3.96 V at tt, and the largest source-gate
       voltage 3.60 V at tt and 4.01 V at fast, under the 5.5 V rating. The start-up dips are R4's.
   * - 2
     - A stopped clock let the delayed phase fall with the leak switch off, pushing D to -VDD.
     - high
     - DPHA and DPHB fall a fixed delay after the opposite phase rises and rise as it falls, so both
       stay high while the clock is stopped.
     - ``gated`` at tt, one cycle on and three off, every CODE. Met (sign-off run at b032074, extracted pump): least V(D) -0.10 V, an
       isolated pulse carries 0.996 to 1.007 of a continuous cycle.
   * - 3
     - The input switch never turns off cleanly because its source never falls.
     - high
     - Own input subcircuit, M3 gated by PHA, two 100/0.5 um devices and a fixed leak.
     - ``stage_onestage`` at tt, every CODE. Met (sign-off run at b032074, extracted pump): node 1's high level 3.32 V against its
       3.3 V target (R3). The reverse charge into VDD is no longer measured, since VDD now also feeds the
       plate drivers inside the pump (failure notes).
   * - 4
     - With EN low the chain holds its charge while the load drains OUT, overstressing the output
       switch and the well bias.
     - high
     - Forward diode-connected pMOS across every switch in its own well, and a bench load that stops
       at 0 V.
     - ``enable_cycle`` at tt: EN high, low for 20 us, high again. Met (sign-off run at b032074, extracted pump): least margin
       0.92 V, OUT drains to 0 V and the chain follows it.
   * - 5
     - A trim multiplexer at 1.2 V has no gate drive, so the tap settles in 20 to 50 ns and the
       kickback dips it.
     - medium
     - One fixed tap, nMOS trim switches at the VSS end, compensated divider (1 pF from OUT, 5 pF to
       VSS, trimmed with the string), strobe 10 ns after CLK rises.
     - ``divider_step`` at tt, slow and fast, every TRIM code. Met (sign-off run at b032074, extracted pump): worst tap error
       0.17, 0.19 and 0.09 mV at tt, slow and fast.
   * - 6
     - Ripple at fast has no margin, and the calibration picks the code with the largest pulse.
     - medium
     - 40 pF on OUT at review; it was removed later for start-up (R3), and 20 pF came back for fast
       silicon at -40 C (O1). Every CODE runs at each point without mismatch and the judged codes are
       printed (F3).
     - ``regulation`` at every corner and CODE, design target 230 mV. Met (sign-off run at aeef0c7, extracted pump): worst over the
       judged codes 147, 110 and 172 mV at tt, slow and fast.
   * - 7
     - The unregulated budget left out the divider, the low MIM corner and the output switch at 125 C.
     - medium
     - 2 MOhm compensated divider, strong output switch, budget recomputed.
     - ``unregulated`` at slow, -40 and 125 C, every CODE. Met (sign-off run at aeef0c7, extracted pump): 8.69 V at -40 C and 8.51 V
       at 125 C on the reset code, and 7.92 V or more on every code.
   * - 8
     - The power budget left out about 0.5 mW of C_LK drive, leak charge and well swing.
     - low
     - Budget recomputed.
     - ``regulation`` supply_power row at tt. Met (sign-off run at b032074, extracted pump): 2.70 mW at tt, worst of the four codes.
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
     - CPU time of every bench, in the README, from the CI run at the same commit.
   * - --
     - At ss and -40 C, VTN + abs(VTP) of the comparator is above the supply, so a small input may
       resolve slowly.
     - (no fault shown)
     - Weak always-on pMOS keepers on the latch outputs.
     - ``comparator_resolve`` at tt, slow and fast with a 0.1 mV input. Met (sign-off run at b032074, extracted pump): 3.85, 6.06
       and 2.54 ns at tt, slow and fast.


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
datasheet states that rule. The codes are taken from the reset code on, so start-up
runs under the reset code, which the start-up row already covers.

In the sign-off run at b032074 ``cal_logic`` passes all eight of its cases and the reset test, and
``cal_flow`` routes the logic with 19.72 ns of setup slack and 0.19 ns of hold slack over the slow,
fast and fast-cold Liberty views, and no violation. The reset code is now CODE 0 (V1), so the codes
are taken as 0, 1, 2, 3.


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
       code beside equation 1 with a 0.2 pF gate node (sign-off run at b032074, extracted pump, CODE 0 to 3): 2.55 to 3.96 V at tt
       against 1.65 to 6.48 V from equation 1, 2.78 to 3.94 V at slow and 1.88 to 3.60 V at fast. The
       clamp diodes stop the source-gate voltage near 3 to 4 V, so equation 1 only follows the small
       codes; the larger codes pull more charge through the clamp instead of a deeper drop.
   * - R2
     - The bank of 180 to 210 fF spanned 8%, so every code gave nearly the same charge and the
       calibration had nothing to choose.
     - high
     - Bank of 60, 80, 100 and 120 fF at the time, which still did not bracket the optimum (V1). Now
       120, 180, 420 and 480 fF from the sweep of the strapped and extracted pump, reset code CODE 0.
     - ``stage_onestage`` at tt, slow and fast, charge per enabled cycle into OUT held at 7.0 V
       (sign-off run at b032074, extracted pump): 15.15, 15.67, 14.74 and 14.28 pC at tt (best CODE 1), 10.76, 10.29, 8.65 and
       8.09 pC at slow (best CODE 0, the reset code) and 15.83, 17.51, 18.72 and 18.40 pC at fast (best
       CODE 2). The datasheet has the sweep and the calibration's figures.
   * - R3
     - The slow corner had no headroom: 7.2 to 7.8 pC a cycle at 7 V, 7.51 V unregulated at -40 C,
       6.86 V first reached 10.8 us after EN.
     - high
     - Third recorded attempt (failure notes): bank, M1, M3 and gap studied at slow -40 C with the
       charge at 7 and 8 V. Design targets were start-up at slow within 8 us and the unregulated
       output at slow at least 8.0 V at both temperatures.
     - ``unregulated`` and ``pump_unregulated`` at slow, ``regulation`` start-up at slow. Met (sign-off run at aeef0c7, extracted pump):
       unregulated at slow 8.69 V (-40 C) and 8.51 V (125 C), 8.69 V in the drawn pump's own
       configuration, start-up at slow 5.23 us.
   * - R4
     - GT and D of the output switch reach -0.7 V while OUT is below about 1.6 V, which forward-biases
       the leak switches' drains into the substrate.
     - medium
     - Three attempts are in the failure notes: the delayed phases held high for a time after EN, the
       resized pump, and a hold released by OUT with capacitors from GT to node k+1 and larger banks.
       The last met -0.3 V at tt but cost the slow corner its charge (5.15 pC against 5.3 pC), and
       once rebalanced for charge the dip came back at the first leak after the release. Still open.
     - ``startup_gates`` at tt, slow and fast, every code, rows ``review_gate_low`` and
       ``review_leak_node_low``. Missed (sign-off run at b032074, extracted pump): -0.66, -0.76 and -0.47 V at tt, slow and fast for
       the gates, -0.67, -0.76 and -0.50 V for the leak nodes; the junction charge is under V5. On the
       pending list.
   * - R5
     - The 13 us regulation run opened its window at 9 us whatever the start-up took, so the slow
       mean was taken on the ramp.
     - medium
     - Every window opens once the 0.5 us mean of OUT has entered the 2% band and stayed. A run that
       never settles fails with its reason and prints no figure.
     - ``regulation`` at every corner. Every judged run settled before its window (sign-off run at b032074, extracted pump): means
       7.016, 6.990 and 7.008 V at tt, slow and fast.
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
     - CPU of each bench in the README, from the CI run at the same commit.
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
       its count, sampled as the logic samples PUMP_ON. Ratings on every code. Reset code CODE 0, the best
       at slow -40 C.
     - ``regulation`` and ``unregulated`` logs list every code and the judged ones (CODE 0 and 1 at tt
       and slow, CODE 0, 2 and 3 at fast in the sign-off run at b032074). ``cal_logic`` shows a code
       that never regulates, or every code, being dropped.
   * - F4
     - The model cannot rank the codes from the leak charge alone.
     - high
     - Charge per code at two output levels from block runs, the effective step and series loss
       fitted to them. The levels are 7.0 V and near each corner's unregulated output, since a fit
       through 6.5 and 7.5 V missed by up to 4.4 V (failure notes).
     - ``model_agreement`` at tt, slow and fast. Met (sign-off run at b032074): 10.1, 9.8 and 55.9 mV.
       The fit's upper level is still typed per corner (V2).
   * - F5
     - 150 core-minutes is not reached by the listed runs.
     - high
     - As R7. The extracted pump costs 22.4 s of one core per simulated us at slow against 17.3 s for
       its schematic without estimated loads.
     - As R7.



Review of the first release
---------------------------

Once every row of the specification was met, four fresh reviewers read the netlists, benches, model,
logic, layout and documents, each with a focus, and reran single benches where a number decided a
finding. The plan for the work after the first release was then reviewed by one more fresh reviewer
with the specification, the plan and its steps (P1 to P5). The table gives each serious finding, how
it was fixed and the run that covers it. Where a finding is built by later work, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it, and its result
   * - V1
     - The C_LK bank did not bracket the optimum. With the clock generator driving, the charge at
       7.0 V still rose from CODE 2 to CODE 3 at tt and fast, and codes 1 to 3 lay within 0.3% at
       slow, so a fixed CODE 3 passed the calibration row everywhere.
     - high
     - The bank was placed from a sweep of the strapped and extracted pump with the clock generator
       driving: 120, 180, 420 and 480 fF, reset code CODE 0. It is a grid of unit MIMs at one pitch with
       a dummy ring.
     - ``make bank-sweep`` at b032074 (extracted): optimum 100 fF at slow -40 C, 200 fF at tt,
       220 fF at slow 125 C and 340 fF at fast, with a cliff under 80 fF at slow -40 C. ``calibration``
       prints every fixed code's excess: CODE 0 to 3 end 3.4, 0, 5.6 and 8.9% over the best at tt, 0, 3.7, 23.9 and 31.1% at slow, and 19.8, 8.2, 0 and 1.8% at fast, so no fixed code holds 5% at every corner (sign-off run at b032074).
   * - V2
     - The model's agreement was its own fit point, and its code order compared fitted values with
       themselves.
     - high
     - The model steps the six nodes with each switch's charge from slice runs at fixed levels, the
       same at every corner, and every transistor run starts from its own state. The code order is
       now the enabled share in regulation, model against transistors.
     - ``model_agreement``: 50.3 mV at tt, 202.3 mV at slow and 196.3 mV at fast, missed at slow and
       fast and listed after three attempts; ``review_model_share`` 4.15 points at tt, missed and
       listed, with the model's own share over 2000 cycles; ``review_model_code_order`` 4 pairs at tt,
       missed and listed (sign-off run at aeef0c7, extracted pump).
   * - V3
     - Extracted figures carried no wiring resistance: 0.5 um met2 globals with 139 Ohm on P6 and 108 Ohm
       on OUT.
     - high
     - The final two stages of every plate driver sit in the pump beside their plate; plates, nodes,
       midpoints, OUT, VDD and VSS run on met3 and met4 straps, each under 5 Ohm on its worst path.
       ``filkor_top.spice`` carries estimated R and C on every net between the blocks.
     - ``make layout`` writes the table (worst 4.95 Ohm, on OUT); ``make wiring-check`` adds those
       resistances to the pump schematic: the one-stage charge falls by 1.4 to 1.6% at tt, 1.8 to 2.9% at
       slow and 1.2 to 1.8% at fast, within 3% (commit 455045f).
   * - V4
     - Nothing bounds OUT: open loop at fast gave 11.18 V and device pairs over their ratings.
     - high
     - Not built here; the over-voltage limiter is a later step. The datasheet states what a loop
       fault does.
     - ``unregulated`` at fast outside CI (commit b032074): OUT 11.60 V at -40 C and 11.17 V at
       125 C, 43 and 25 device pairs over their ratings, the worst stage 5's leak switches at 11.9 V.
   * - V5
     - Start-up junctions conducted longer than the bench watched, and their charge was not measured.
     - high
     - ``startup_gates`` runs until the last dip below -0.3 V has been over for 0.3 us and prints the
       forward charge and peak current of every drain and source junction, from ngspice's BSIM4
       junction currents. A fourth attempt at the dips and guard rings come with the drawing of the
       other blocks.
     - ``startup_gates``: 1.23, 1.71 and 2.61 pC of forward charge at fast, slow and tt, at most 0.26 pC in one junction, peaks of 40, 7 and 24 uA, the last dip over 0.25, 1.49 and 0.59 us after EN (sign-off run at b032074). The dip rows stay pending.
   * - V6
     - The record was stale or wrong: a design review without the extracted layout, a 180 fF bank, a
       40 pF OUT capacitor, crossings of a superseded circuit, a pending reason that blamed signoff for
       its documented behaviour, "every transistor is 5 V", and ``make plots`` stopping.
     - high
     - This review is refilled with the runs at b032074 and ``make crossings`` was rerun; the
       pending reason is the project's; the README and datasheet state the logic's 1.8 V devices; the
       plot script lists every cell.
     - README, datasheet, pending list and this review quote the same runs.
   * - V7
     - The datasheet lacked operating conditions and limits.
     - medium
     - Sections on operating conditions and limits, a pin table with allowed ranges, and figures as
       least, typical and greatest over the corners and mismatch.
     - Datasheet.
   * - V8
     - The model could not be used in an SoC: no OUT, load, REF or TRIM port, and no parameter files.
     - medium
     - Ports OUT, ILOAD, REF and TRIM[3:0] with 16 tap ratios; the parameter file by module parameter
       with a plusarg override; one committed file per corner from ``make model-params``.
     - ``model/tb_soc.sv`` through the ports alone on each corner's file (``tests/test_soc.py``).
   * - V9
     - The 1 ns time step that keeps the comparator right was not guarded, and noise was not estimated.
     - low
     - ``regulation`` counts the decisions against the sign of FB - REF less the comparator's offset
       where that exceeds 1 mV, as an own row at 0. ``comparator_noise.sp`` estimates the noise of the
       divider and comparator from ``.noise``.
     - ``review_comparator_decisions``: 0 at every corner; with 2 ns steps at fast it counts 4. Noise
       at FB 274 to 473 uV rms a decision (0.023 to 0.039% of OUT), an estimate from ``.noise``.
   * - P1
     - CI's CPU budget would break under the new work.
     - high
     - The drivers are drawn in tall fingers, so the extracted pump holds 258 transistors against 196
       before; sweeps and checks are make targets.
     - The README's CPU table, for every bench and the whole ``.ci/run``.
   * - P2
     - Pins beside the plates would only move the resistive run between the blocks.
     - high
     - The final driver stages moved into the pump, so only the predriver nets (DRIVE1 to DRIVE6, about
       0.4 pF each) cross to the clock generator.
     - ``clkgen_timing`` with the pump as its load: no failure at any corner.
   * - P3
     - A stage between held nodes cannot give the model's parameters.
     - high
     - Three stages in a row, every node driven by its own phase and MIM and held at its level, the
       middle switch measured on both sides; the stages' sum at 7.0 V is held against the whole-pump
       pulse run in its own row.
     - ``review_model_stage_sum``: within 1.1% for CODE 0 and 1 at tt, 26.8% for CODE 3 at slow,
       missed and listed (sign-off run at 45972ba).
   * - P4, P5
     - C_GC and the limiter.
     - high
     - Later steps.
     - None yet.
   * - O1
     - Ripple 254 mV at ff, 1.98 V, -40 C.
     - high
     - 20 pF on OUT; window opens at 2 us. Its review found CI past 30 minutes: a simulation a core.
     - ``ripple_fast_cold``: 208.1 mV (sign-off run at aeef0c7).


Crossings of the ranges
-----------------------

Each block's shortest bench was run once outside CI (``make crossings`` at b032074,
``benches/crossings.toml``) at the four crossings, with the pump extracted and its own drivers as the
clock generator's load.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``clkgen_timing`` failures
     - ``divider_step`` tap error
     - ``comparator_resolve``
     - ``stage_onestage`` reset-code charge
   * - ss, 1.98 V, -40 C
     - 0
     - 0.17 mV
     - 3.6 ns
     - 21.0 pC
   * - ff, 1.62 V, 125 C
     - 0
     - 0.14 mV
     - 3.7 ns
     - 9.6 pC
   * - ss, 1.62 V, -40 C, high R and C
     - 4 (gap 3.6 to 3.8 ns, DPHx 3.9 ns after its phase, STROBE 16.5 ns after CLK and 8.4 ns before it falls)
     - 0.20 mV
     - 6.1 ns
     - 13.1 pC
   * - ff, 1.98 V, 125 C, low R and C
     - 3 (gap 1.39 ns, DPHx 1.67 ns after its phase, STROBE 7.7 ns after CLK)
     - -0.11 mV
     - 2.5 ns
     - 14.0 pC

The clock generator's RC timing follows the resistors and MIMs, so its own windows are missed where
the passives run against the transistors. The phases never overlap and the comparator keeps 8.4 ns to
resolve, but the whole circuit was not run at those crossings, so the case stands on the pending list.

# Filkor datasheet

Filkor supplies 7.00 V at up to 100 uA for programming an embedded NOR flash. It runs from a 1.62 to
1.98 V supply with a 20 MHz clock and a 1.2 V reference. The pump is a six-stage leakage-pulled-gate
L-type charge pump. A StrongARM comparator stops the pump clock while a divided copy of OUT is above the
reference, so OUT is held by pulse skipping. A start-up calibration picks the C_LK bank code that needs
the fewest pump cycles at the part's own corner.

All figures come from ngspice with the SKY130 models, or from the real-number model where a row says
so, and name the run that made them. The pump core is drawn and simulated as extracted from its layout
(capacitance only; its wiring resistance is bounded by construction, below). The clock generator,
divider, comparator and calibration sink are simulated as schematics with estimated wiring. Figures
marked the sign-off run at a commit come from the sign-off run of `signoff/filkor.toml` and
`signoff/pump.toml` at that commit, the run that CI makes.

## Operation

When EN rises, the clock generator starts to pass whole pump cycles. A cycle runs from one falling
edge of CLK to the next. In the first half PHA and the plates of nodes 2, 4 and 6 are high, and node 6
hands its charge to OUT. In the second half PHB and the plates of nodes 1, 3 and 5 are high. About
10 ns after CLK rises, the comparator strobes and compares the divider tap FB with REF. If FB is above
REF at the next falling edge of CLK, that cycle is skipped with both phases low. OUT therefore rises by
one pulse of charge and droops under the load until the comparator asks for the next pulse, so the
ripple is about one pulse over the capacitance on OUT plus up to a cycle of droop. The pump holds 20 pF
on OUT itself, beside the host's capacitance, because at fast silicon and -40 C a pulse of about 24 pC
on 100 pF alone would pass 250 mV. PUMP_ON is high for every enabled cycle.

Each transfer switch is a pMOS whose gate is pulled down at turn-on by charge that a small capacitor
C_LK takes from it (Chung and Shin, New charge pump circuits for high output voltage and large current
drivability, section 2):

    delta V_G = (2 VDD - VTN) x C_LK / C_G

The drop, and so the switch's overdrive, holds until the switch turns off. The right C_LK moves with the
corner, so it is a 2-bit bank set by CODE[1:0], and `filkor_cal` chooses the code once after reset.

The clock generator makes the phases, the delayed phases DPHA and DPHB, and a predriver for each
coupling capacitor. The final two stages of each plate driver sit in the pump beside their plate, so no
net that carries a 20 pF edge leaves the pump.

## Pins

`filkor_top` holds the analog blocks. `filkor_cal` is standard-cell logic placed beside it on the same
supply and clock.

| Pin | Block | Direction | Range | Description |
|---|---|---|---|---|
| VDD, VSS | both | supply | 1.62 to 1.98 V | supply and ground |
| CLK | both | input | VSS to VDD | 20 MHz clock |
| EN | both | input | VSS to VDD | pump enable, active high; the first EN after reset starts the calibration |
| REF | `filkor_top` | input | 1.2 V | reference, into a 4 pF comparator input |
| TRIM[3:0] | `filkor_top` | input | VSS to VDD | production trim code |
| CODE[1:0] | `filkor_top` in, `filkor_cal` out | | VSS to VDD | C_LK bank code: 120, 180, 420 and 480 fF |
| OUT | `filkor_top` | output | 0 to 7.14 V in regulation | program supply |
| PUMP_ON | `filkor_top` out, `filkor_cal` in | | VSS to VDD | high for every enabled pump cycle |
| ABOVE | `filkor_top` out, `filkor_cal` in | | VSS to VDD | comparator decision, high while FB is above REF |
| CAL_LOAD | `filkor_cal` out, `filkor_top` in | | VSS to VDD | turns on the 100 uA calibration sink; pulled down inside `filkor_top` |
| RST_N | `filkor_cal` | input | VSS to VDD | asynchronous reset, active low, released on CLK |
| DONE | `filkor_cal` | output | VSS to VDD | calibration finished |
| CAL_OK | `filkor_cal` | output | VSS to VDD | with DONE, a code was kept; low if every code was dropped |

## Operating conditions

| Condition | Value | Note |
|---|---|---|
| Supply VDD | 1.62 to 1.98 V | fed in the benches through 0.2 Ohm; the plate drivers take their charge in 0.2 ns edges, so decouple VDD at the pump |
| Temperature | -40 to 125 C | |
| CLK | 20 MHz, 50% duty cycle, edges of 1 ns | the comparator strobes 10 ns after the rising edge and the gate decides at the falling edge |
| REF | 1.2 V, source impedance up to 1 kOhm with 5 pF to VSS | as in the benches; REF's error scales OUT directly |
| Load on OUT | 0 to 100 uA | 200 uA holds at tt on the model (below) |
| Capacitance on OUT | at least 100 pF | the pump adds 20 pF of its own; the ripple goes about as the inverse of the whole, so the 208 mV at fast silicon, 1.98 V and -40 C with 100 pF would reach 250 mV near 80 pF |
| Host load after calibration | apply after DONE | the calibration ranks the codes under its own sink |
| TRIM | the production code | set once at 27 C and 1.8 V |

## Electrical characteristics

With 100 uA and 100 pF on OUT, the production trim and the codes the rows judge (the reset code
CODE 0, the code with the fewest enabled cycles, and any code within 5% of its count), unless a row
says otherwise. Least and greatest are over the three corners and, where marked, the eight mismatch
samples at each. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, low R and C) and fast (ff,
1.98 V, 125 C, high R and C). Fast silicon at -40 C is a point of its own for the ripple. Every figure
comes from the sign-off run at aeef0c7 unless a row names another run.

| Parameter | Condition | Least | Typical (tt) | Greatest | Limit | Bench |
|---|---|---|---|---|---|---|
| Mean output after trim | judged codes, no mismatch | 6.986 V (fast) | 7.032 V | 7.032 V (tt) | 7.00 V +/-2% | `regulation` |
| Mean output after trim | reset code, 8 mismatch samples at each corner | 6.967 V | 6.987 to 7.013 V | 7.013 V | 7.00 V +/-2% | `regulation` |
| Mean output | TRIM 8, CODE 2, no trim | | 7.014 V | | 7.00 V +/-2% at tt | `function` |
| Error before trim | TRIM 8, 27 C, 1.8 V, 8 samples at each corner | -1.15% | -1.07 to +0.89% | +0.89% | reported | `regulation` |
| Start-up, EN to the mean within 2% of 7.00 V | judged codes, from 0 V | 4.04 us (tt) | 4.04 us | 5.23 us (slow) | 10 us | `regulation` |
| Ripple, peak to peak | judged codes | 110 mV (slow) | 147 mV | 172 mV (fast) | 250 mV | `regulation` |
| Ripple, peak to peak | fast silicon, 1.98 V, -40 C, judged codes | | | 208 mV | 250 mV (own row) | `regulation` |
| Supply power in regulation | every code | 2.18 mW (tt, CODE 0) | 2.18 to 2.74 mW | 3.14 mW (slow, CODE 3) | 3.4 mW at tt | `regulation` |
| Least margin to a device rating | every code, start-up included | 0.54 V (fast) | 1.12 V | 1.28 V (slow) | 0 V | `regulation` |
| Least margin to a device rating | fast silicon, 1.98 V, -40 C, every code | | | 0.40 V | 0 V | `regulation` |
| Unregulated output | slow, clock never gated, judged codes | 8.51 V (125 C) | | 8.69 V (-40 C) | 7.6 V | `unregulated` |
| Least rating margin, unregulated | slow, every code | 0.64 V (-40 C) | | 0.74 V (125 C) | 0 V | `unregulated` |
| Advantage over a Dickson pump | tt, same capacitors, unregulated | | 5.56 V (9.06 against 3.50 V) | | 3.0 V | `dickson` |
| Model against transistors, unregulated | reset code and the code with the most charge | 50.3 mV (tt) | 50.3 mV | 202.3 mV (slow) | 150 mV, missed at slow and fast | `model_agreement` |
| Calibrated code's enabled cycles over the best code's | 1 ms, model | 0.00% | 0.00% | 0.00% | 5% | `calibration` |
| Mean output at 100 uA | model, reset code | | 7.015 V | | 7.00 V +/-2% (own row) | `model_regulation` |
| Mean output at 200 uA | model, reset code | | 6.965 V | | 7.00 V +/-2% (stretch) | `model_regulation` |
| Comparator resolution | 0.1 mV input | 2.54 ns (fast) | 3.85 ns | 6.06 ns (slow) | 15 ns (own row) | `comparator_resolve` |
| Comparator decisions against the input | more than 1 mV past the offset | 0 | 0 | 0 | 0 (own row) | `regulation` |
| Tap error at the strobe | 0.2 V step on OUT, worst TRIM | 0.09 mV (fast) | 0.17 mV | 0.19 mV (slow) | 0.5 mV (own row) | `divider_step` |
| Non-overlap gap | | 1.98 ns (fast) | 2.08 to 2.21 ns | 2.85 ns (slow) | 1.5 to 3 ns (own check) | `clkgen_timing` |
| Charge per cycle of the reset code | OUT held at 7.0 V | 10.71 pC (slow) | 15.12 pC | 15.80 pC (fast) | 5.3 pC (own row) | `stage_onestage` |
| Node 1 high level | OUT held at 7.0 V, worst code | 3.02 V (slow) | 3.32 V | 3.64 V (fast) | 3.3 V at tt (own row) | `stage_onestage` |
| Isolated pulse over a continuous one | tt, one cycle on and three off | 0.988 | | 1.000 | 0.9 to 1.1 (own row) | `gated` |
| Least margin to a rating, EN low for 20 us | tt, reset code | | 0.90 V | | 0 V (own row) | `enable_cycle` |
| Calibration sink | OUT 5 to 8 V, CAL_LOAD high | 89.8 uA (slow) | 102.4 to 105.4 uA | 109.0 uA (fast) | 80 to 120 uA (own row) | `calload` |
| Calibration sink off | OUT 0 to 10.9 V, CAL_LOAD low or open | 0.63 nA (tt) | 0.63 nA | 18.6 nA (fast) | 1000 nA (own row) | `calload` |
| Least gate and leak node | from EN through start-up, every code | -0.76 V (slow) | -0.67 V | -0.50 V (fast) | -0.3 V (own row, missed) | `startup_gates` |

Rows marked model come from the real-number model with each corner's own block runs. The unregulated
output is held at slow only; at tt and fast the transistor runs of `model_agreement` give
10.04 to 10.18 V at tt (CODE 1 and 0) and 10.52 to 11.14 V at fast (CODE 2 and 0); at fast that passes the devices' ratings, as under Limits.

The gates and leak nodes of the output switch dip below -0.3 V in the first cycles after EN, while OUT
is still near 0 V, because node 6 pulls the output switch's gate down through M1 and the first leak
shares the gate with a freshly reset leak node. Three attempts are in the failure notes, and the dips
stay open. They forward-bias the leak switches' n+ diffusions into the substrate for a short time; the
charge is under Limits.

## Limits

| Quantity | Value | Note |
|---|---|---|
| Supply | 1.98 V | the 5 V devices of the analog blocks take more, but the calibration logic's 1.8 V cells are rated to 1.95 V (below) |
| Any device against its rating, in regulation | least margin 0.40 V | the least over every point that `regulation` runs in the sign-off, the three corners and fast silicon at -40 C: there, CODE 3, the gate-source voltage of stage 5's transfer switch, 5.10 V of 5.5 V (0.54 V at the fast corner, 125 C); at the nine other crossings of supply, temperature and silicon 0.54 V or more (`make ripple-crossings` at 487fcce) |
| Loop fault (REF high, divider open or FB shorted), fast | OUT up to 11.60 V (-40 C) and 11.16 V (125 C) | 79 device pairs over their ratings at -40 C and 61 at 125 C, 36 of them the unit MIMs of OUT's capacitor pair at half of OUT (5.80 V of 5.0 V at -40 C), the worst the drain-source and gate-drain of stage 5's leak switches at 11.9 V against 10.5 V; nothing in the IP bounds OUT yet (from `unregulated` at fast, 1.98 V, outside CI, commit 455045f) |
| Unregulated output at slow | 8.51 to 8.69 V | every device within its rating there (least margin 0.64 V, the lower MIM of OUT's capacitor pair at 4.36 V of 5.0 V) |
| Junction charge at start-up, from EN to the end of the dips | 1.32 pC at fast, 1.87 pC at slow and 2.75 pC at tt in all, at most 0.29 pC in one junction | n+ to substrate at the leak switches of stages 4, 5 and the output switch; peak 7 to 42 uA; the dips are over 0.30, 1.69 and 0.62 us after EN (`startup_gates`, every code) |
| Calibration time | 4,425 to 4,444 cycles (222 us) after the first EN | when every code regulates |
| Supply current with EN low | 16.9 uA at tt | clock generator, strobe and comparator still clocked (`enable_cycle`) |
| Area | pump core 0.466 mm2; calibration logic 3,542 um2 of cells | the clock generator, divider, comparator and calibration sink are not drawn yet |

The calibration logic is sky130hd standard cells of 1.8 V devices rated to 1.95 V. The supply's top
end of 1.98 V is 30 mV beyond that rating. The logic is timed with the fastest Liberty views the kit
has (ff at 1.95 V, 100 C and -40 C), so its hold slack at 1.98 V is not proven and stands on the 0.19 ns
margin at ff 1.95 V. An integrator who runs VDD above 1.95 V should feed the logic from its own rail.

## C_LK bank

The bank is placed from a sweep of the charge per enabled cycle into OUT held at 7.0 V against C_LK,
on the strapped and extracted pump with the clock generator driving (`make bank-sweep`, commit
b032074). Each point resizes the always-on segment of every switch, scaling its leak switch and
the drawn grid's parasitic on D with the unit count.

![Charge per enabled cycle against C_LK at four corners, extracted pump](bank_sweep.png)

| C_LK | tt | slow -40 C | slow 125 C | fast |
|---|---|---|---|---|
| 40 fF | 11.17 pC | 2.79 pC, falling | 5.38 pC, falling | 12.11 pC |
| 60 fF | 13.65 pC | 7.67 pC, falling | 7.45 pC | 13.68 pC |
| 80 fF | 14.50 pC | 10.47 pC | 8.11 pC | 14.76 pC |
| 100 fF | 15.01 pC | **10.65 pC** | 8.46 pC | 15.57 pC |
| 120 fF | 15.35 pC | 10.61 pC | 8.70 pC | 16.23 pC |
| 160 fF | 15.69 pC | 10.39 pC | 8.95 pC | 17.18 pC |
| 200 fF | **15.75 pC** | | 9.03 pC | 17.81 pC |
| 220 fF | 15.73 pC | | **9.03 pC** | 18.05 pC |
| 280 fF | 15.53 pC | | 8.93 pC | 18.50 pC |
| 340 fF | | | | **18.64 pC** |
| 400 fF | | | | 18.55 pC |
| 440 fF | | | | 18.40 pC |

The highest charge at each corner is in bold. Each corner's sweep stops three points past its peak;
a point marked falling had not settled after 16 cycles.

The optimum moves from 100 fF at slow -40 C to 340 fF at fast, and under 80 fF the chain at slow -40 C
no longer holds: at 40 and 60 fF it was still running down after 16 cycles. The four codes are chosen so that
the best code at slow -40 C is the reset code and the best code at tt and at fast is an inner one:

The charge per cycle of each code into OUT held at 7.0 V, from `stage_onestage` in the sign-off run at aeef0c7 (predrivers
from ideal sources, extracted pump), with each corner's best in bold:

| CODE | C_LK | Units (base, CODE0, CODE1) | tt | slow -40 C | fast |
|---|---|---|---|---|---|
| 0 (reset) | 120 fF | 6, 0, 0 | 15.12 pC | **10.71 pC** | 15.80 pC |
| 1 | 180 fF | 6, 3, 0 | **15.63 pC** | 10.25 pC | 17.49 pC |
| 2 | 420 fF | 6, 0, 15 | 14.70 pC | 8.61 pC | **18.70 pC** |
| 3 | 480 fF | 6, 3, 15 | 14.24 pC | 8.05 pC | 18.37 pC |

Each unit is a 3.04 um MIM of 20 fF on its own plates at one pitch, with a ring of dummy units round
the grid, so every unit sees the same surroundings. From the extraction, each unit puts 2.4 fF on its
leak node D, and each segment adds about 8.7 fF of its own wiring and switch.

## Calibration

`filkor_cal` calibrates once, on the first EN after reset. It turns on the calibration sink and takes
the codes in the order 0, 1, 2, 3, starting with the reset code, so start-up runs under the reset code.
For each code it waits for the first ABOVE, lets the loop settle for 64 cycles and then counts the
cycles with PUMP_ON high over a window of 1024 cycles. A code that never brings ABOVE within 1024
cycles, or whose window is full, is dropped. The code with strictly the fewest enabled cycles is kept,
so a tie keeps the earlier code. At the end the sink turns off, CODE holds the kept code until the next
reset, and DONE and CAL_OK rise.

| State | CODE | CAL_LOAD | Leaves when |
|---|---|---|---|
| IDLE | 0 | 0 | EN, after its two-flop synchroniser, is high |
| WAIT_ABOVE | code under test | 1 | ABOVE is sampled high, or 1024 cycles pass (code dropped) |
| SETTLING | code under test | 1 | 64 cycles pass |
| COUNTING | code under test | 1 | 1024 cycles pass; the count is judged and the next code taken |
| FINISHED | kept code, or 0 | 0 | RST_N only; DONE is high |

EN low before FINISHED returns the logic to IDLE with CODE 0 and the sink off, and the calibration
starts again at the next EN. PUMP_ON and ABOVE are sampled on the rising edge of CLK, 25 ns from their
changes.

`calibration` runs the logic on the model at each corner (the sign-off run at aeef0c7). The logic calibrates without host
load, and then every code is held in turn and counted over 1 ms (20,000 cycles) under the 100 uA host
load. The table gives each fixed code's enabled cycles over the best code's:

| Corner | Code kept | Cycles to DONE | CODE 0 | CODE 1 | CODE 2 | CODE 3 | Calibrated |
|---|---|---|---|---|---|---|---|
| tt | 2 | 4,425 | 5.07% | 1.40% | 0.00% | 1.41% | 0.00% |
| slow | 1 | 4,444 | 3.70% | 0.00% | 2.76% | 4.34% | 0.00% |
| fast | 2 | 4,433 | 29.72% | 17.97% | 0.00% | 0.44% | 0.00% |

On the model the calibration keeps its best code at every corner. The model's ranking of the codes is
not the transistors' at tt and slow, where the transistors' best code is CODE 1 and CODE 0 (Model,
below), so the figures hold the logic and not the choice of code on silicon. The reset code ends
29.7% behind the best at fast on the model. The counts in the logic's own window were taken over
eight start phases, one cycle apart, under the sink (one run a code, counting the eight windows
together): each code's count moved by at most one, while the best code led the next by 5.0 counts at
tt, 13.5 at slow and 1.0 at fast, where CODE 2 and 3 lie within 0.5% of each other. `make model-sweeps` (at 455045f) repeats the calibration with the sink at 80, 100 and 120% of
its level and with 0 or 100 uA of host load during the calibration. The logic keeps the model's best
code in 17 of the 18 cases. At slow with the sink at 111 uA and the host's 100 uA on during the
calibration, every code's window is full, so every code is dropped, CAL_OK stays low and CODE 0 stays,
3.7% over the best; this is the misuse that the next paragraph rules out.

The host must apply its programming load only after DONE. The calibration ranks the codes under the
sink, which stands for the programming load, and a load that changes during the windows can rank them
wrongly.

The logic's testbench (`cal_logic`, Icarus, on the model) passes its eight cases: a code that wins by
about 1%, a tie, a code that never regulates, every code failing, a load step during a window, EN
dropping mid-calibration, a reset in every state and EN pulsing after DONE. The reset test makes 616
checks across seven resets, four of them with EN, PUMP_ON and ABOVE unknown, and finds no unknown
output. Through the stock OpenROAD flow on sky130hd the logic has 19.72 ns of setup slack and
0.19 ns of hold slack at the slow (ss, 1.60 V, -40 C), fast (ff, 1.95 V, 100 C) and fast cold (ff,
1.95 V, -40 C) Liberty views with a 5% derate, and no route or antenna violation.

## Production trim

TRIM[3:0] shorts binary-weighted segments at the VSS end of the string. The divider is trimmed once, at
27 C and 1.8 V, with the reset code and the 100 uA load. The tester measures the mean of OUT at TRIM 8,
predicts every other code from the divider's tap ratio and programs the code closest to 7.00 V. The
code is then held at every supply and temperature. OUT that puts FB at 1.2 V, from the divider's tap
ratio at tt:

| TRIM | OUT | TRIM | OUT |
|---|---|---|---|
| 0 | 6.736 V | 8 | 6.998 V |
| 1 | 6.766 V | 9 | 7.031 V |
| 2 | 6.798 V | 10 | 7.067 V |
| 3 | 6.829 V | 11 | 7.100 V |
| 4 | 6.863 V | 12 | 7.138 V |
| 5 | 6.895 V | 13 | 7.173 V |
| 6 | 6.928 V | 14 | 7.210 V |
| 7 | 6.961 V | 15 | 7.245 V |

The step is 30 to 38 mV (0.45 to 0.52%) and grows toward the high codes because OUT goes as the inverse
of the lower leg.

## Accuracy

The mean of OUT after trim over the three corners and eight mismatch samples each lies between
6.967 and 7.013 V (the sign-off run at aeef0c7). Before trim the error lies within -1.15 to +0.89% (8 samples at each corner). The budget
behind it, per source:

| Source | Estimate | From |
|---|---|---|
| Trim step | +/-0.25% | half the 0.5% step |
| Comparator offset after trim, its drift over temperature and supply | about 0.3% | the plan's budget; the offset runs 0.86 to 1.06 mV (0.07 to 0.09%) over the corners in `comparator_offset.sp` |
| Ripple against its mean | up to 0.35% | the plan's budget |
| Resistor ratio | 0.2% | the plan's budget |
| Tap settling at the strobe | under 0.02% | `divider_step`, 0.19 mV worst |
| Noise of divider and comparator | 0.023 to 0.039% rms a decision | `comparator_noise.sp`: 274, 351 and 473 uV rms at FB at slow, tt and fast, an estimate from `.noise` |

The noise is an estimate: ngspice has no periodic noise analysis and its devices are silent in
transient, so the deck takes the divider's noise at FB over the comparator's band and the StrongARM's
input pair held in its integration phase, over a band of one over twice that phase (0.42 to 0.70 ns).
The comparator's own noise dominates. Averaged over the many decisions that set the mean, it moves the
mean far less than its rms value.

`regulation` also counts the comparator's decisions against the sign of FB - REF less its offset,
wherever that exceeds 1 mV at the strobe: none at any corner. With the simulator's steps allowed to
2 ns the same run at fast counts four, which is why the benches hold the step to 1 ns.

## Start-up and ripple

![Start-up and regulation at the typical corner, extracted pump](startup_ripple.png)

The plot is made by `make plots` (`scripts/datasheet_plots.py`, commit 455045f) from a
whole-circuit run at tt with TRIM 8 and the reset code, extracted pump.

## Output against load

![Mean output, ripple and enabled share against load on the model](model_load.png)

From `make model-sweeps` at commit 455045f (`scripts/model_sweeps.py`, which also draws the plot), on
the present model with nominal TRIM, each corner's parameters from its own block runs and every code
held. The sweep is on a model only, so it shows the loop's behaviour and not the transistors' stress.

| Load | tt mean, ripple | slow mean, ripple | fast mean, ripple |
|---|---|---|---|
| 0 uA | 7.049 to 7.055 V, 98 to 104 mV | 7.035 to 7.038 V, 69 to 73 mV | 7.048 to 7.066 V, 95 to 124 mV |
| 100 uA | 7.001 to 7.026 V, 112 to 155 mV | 6.991 to 6.994 V, 72 to 111 mV | 7.014 to 7.035 V, 142 to 179 mV |
| 150 uA | 6.986 to 7.006 V, 156 to 168 mV | 6.964 to 6.968 V, 122 to 124 mV | 6.985 to 7.014 V, 154 to 192 mV |
| 200 uA | 6.963 to 6.978 V, 171 to 177 mV | 6.931 to 6.971 V, 76 to 140 mV | 6.963 to 6.983 V, 168 to 199 mV |
| 250 uA | 6.951 to 6.960 V, 168 to 188 mV | 6.03 to 6.12 V, not regulating | 6.953 to 6.971 V, 181 to 214 mV |

The ranges are over the four codes. On the model the pump runs out of charge at slow between 200 and
225 uA (6.48 to 6.58 V at 225 uA); the transistors give less at slow than the model (Model, below), so
the transistors' edge lies lower. The model's ripple is compared with the transistors' in `regulation`
(Model, Accuracy).

## Model

The real-number model (`model/filkor_model.sv`) covers the pump, divider, comparator, clock gate and
calibration sink, and is what an SoC testbench instantiates in place of the analog macro. It steps the
six pump nodes one half cycle at a time. At each enabled half cycle the nodes whose plates rise step up
by VDD C/(C + Cp), and every switch that conducts then moves a charge that depends on its code, the
level of its lower node and its drop at turn-on, taken from the upper node's side and the lower node's
side separately, so the C_LK leak and the backward conduction at turn-off are in it. The output switch's
charge reaches OUT over the phase's on-time. The comparator decides 10 ns after each rising CLK edge
from OUT times the tap ratio of TRIM against REF plus its offset, and the gate decides at each falling
edge. Between events OUT falls under the load taken at the event before, which includes the divider and
the midpoint resistors of OUT's capacitor pair, and nodes 4 to 6 leak through their midpoint resistors; every event that reads or moves OUT first brings both to its time, so the
comparator reads OUT exact at the strobe however often the port is refreshed.

### Where the parameters come from

No parameter is fitted to a figure that the model is judged on. The switches' charges come from slice
runs (`benches/slice.py`): three of the pump's own stages in a row, every node driven by its own phase
through its own 20 pF MIM and held at a set level through 10 Ohm, the clock generator driving, and the
middle switch measured on both sides. The output switch's upper node carries OUT's 100 pF. Holding the outer nodes alone would lose the gate coupling at
turn-on and the gate reset at turn-off. Each run steps the lower node's level over 2.0, 5.5 and 9.0 V and
the on-drop over 0, 0.25, 0.7 and 1.6 V, the same at every corner. The model integrates the switch's
current (the slice's charge over the on-time) as the drop falls with the pump's own node capacitance.

| Parameter | Source |
|---|---|
| switch charge against level and on-drop, per code | slice runs of the even, odd, output and input switches, extracted gate, leak-node and well capacitance of stages 3, 4 and the output added |
| on-time and delay of a phase | PHA in the slice runs |
| C of each node | AC current of the node's MIMs at 1 MHz |
| Cp of each node, OUT's own | extracted capacitance on n1 to n6 and OUT, without the node's own plate and midpoint |
| OUT's capacitor | AC current of one MIM of its pair at 1 MHz, halved |
| midpoint resistor, for nodes 4 to 6 and OUT's pair | operating point of one drawn midpoint resistor |
| tap ratio of each TRIM code, divider current | operating point of the divider at OUT = 7.0 V |
| rest state | operating point of the whole circuit with EN low and the 100 uA load |
| comparator offset | `comparator_offset.sp` at the corner |
| calibration sink | operating point of `filkor_calload` at 7.0 V with CAL_LOAD high (`calibration` only) |

Each block run is made once for its inputs in a sign-off run. `benches/blockstore.py` keeps its result
under a digest of the deck, every file the deck includes outside the kit, ngspice and the sources that
write and measure it, so `model_agreement`, `calibration` and `regulation` at one corner share one set
of slice runs, whichever of them asks first, and each bench's log says which runs it read.

### Ports

| Port | Direction | Type | Description |
|---|---|---|---|
| CLK | input | logic | 20 MHz pump clock |
| EN | input | logic | pump enable |
| CODE[1:0] | input | logic | C_LK bank code |
| TRIM[3:0] | input | logic | divider trim, 16 tap ratios from the parameter file |
| CAL_LOAD | input | logic | calibration sink on |
| REF | input | real | reference, V |
| ILOAD | input | real | the host's load on OUT, A; it stops at 0 V |
| OUT | output | real | output voltage, V, refreshed every OUT_STEP_NS and at each of the model's events |
| ABOVE | output | logic | comparator decision |
| PUMP_ON | output | logic | high for every enabled pump cycle |

The parameter file is named by the module parameter PARAMS (default `filkor_tt.params`, relative to
the simulator's working directory) and `+filkor_params=PATH` overrides it. `model/params/` holds one
file for each corner, written by `make model-params` from the block runs and naming the commit that
made them. The host's load capacitance is `load_capacitance_f` in the file (100 pF), and the pump's own 20 pF
on OUT is `output_capacitor_f`. The module
parameter OUT_STEP_NS (1 ns by default, `+filkor_out_step_ns=` overrides it) sets how often the port OUT
is refreshed between events; the pump moves at the clock's edges and eight sub-steps of each output
pulse. At 1 ns the model runs about 140 us of a regulated pump a second in Icarus, and at 25 ns, which
the calibration bench uses since the logic reads PUMP_ON alone, about 230 us; a coarser port moves the
counts only by rounding, one enabled cycle in 20,000 at tt. `model/tb_soc.sv` runs it through its ports alone: enable, a load
step from 100 to 200 uA, a code change, a lower REF and disable; `tests/test_soc.py` runs it on every
corner's file.

### Accuracy

Every figure below is a prediction, held against the extracted pump with schematic neighbours at the
same corner, each transistor run starting from its own state (the sign-off run at aeef0c7). The model
was checked over these conditions only: the three sign-off corners and slow at 125 C, 100 and 200 uA on
OUT, every CODE, the production TRIM code, and OUT from the rest state through start-up to regulation
at 7.0 V and unregulated up to 11.2 V. Its tables span lower-node levels of 2.0 to 9.0 V and on-drops
of 0 to 1.6 V; beyond the levels it takes the nearest level's charges, and beyond the drops it carries
on along the last segment.

| Figure | tt | slow | fast | Row |
|---|---|---|---|---|
| Unregulated output at 100 uA, reset code and the code with the most charge | +50.3 mV (CODE 1), -18.2 mV (CODE 0) | +202.3 mV (CODE 0) | -196.3 mV (CODE 0), +163.4 mV (CODE 2) | 150 mV, locked, missed at slow and fast |
| Unregulated output at 200 uA, reset code | -19.8 mV | +72.3 mV at 125 C | -327.3 mV | 150 mV, missed at fast |
| Stages' sum against the whole pump, OUT held at 7.0 V, CODE 0 to 3 | -0.7, -0.9, +6.2, +7.6% | -3.4, +3.3, +22.4, +27.1% | -7.8, -8.5, -0.4, +0.7% | 10%, missed at slow |
| Start-up from EN, judged codes | -4.5% (CODE 0), -1.4% (CODE 1) | -7.4% (CODE 0), -7.4% (CODE 1) | +1.2% (CODE 0), -4.2% (CODE 2) | 15% |
| Ripple over the same window, judged codes | -0.3, -6.9 mV | +29.5 mV (CODE 0), -38.4 mV (CODE 1) | -8.6, +4.6 mV | 25 mV, missed at slow |
| Enabled share in regulation, CODE 0 to 3: the model's over 2000 cycles, the transistors' over 80 | +0.80, +0.85, -2.15, -4.15 points | | | 3 points, missed |
| Pairs of codes the model orders the other way | 4 | | | 0, missed |

The model's accuracy is therefore its worst error away from any fit: 327 mV in the output at 200 uA at
fast, 202 mV at 100 uA at slow, 27% in the charge of CODE 3 at slow, 38 mV in the ripple, 7% in the
start-up and 4 points in the enabled share. The transistors' share over 80 cycles moves in steps of
1.25 points; over 400 cycles at tt (runs of 22 us outside the sign-off) CODE 3 gives 0.3675, 3.4
points above the model's 0.3335, so the share misses its row by more than the count step. The model's
CODE 2 and 3 are too strong at tt by the 6 to 8% of the stages' sum.

The 200 uA transistor runs start warm: at tt and fast from the same code's state at 100 uA, at slow
125 C from a level guessed from the transistors' own charge a cycle at 7.0 V. `make heavy-check` runs
the second kind of start at all three points against a 30 us run from the rest state (commit
455045f): 8.7424 against 8.7407 V at tt, 9.5886 against 9.6166 V at fast and 6.2425 against 6.1898 V at
slow 125 C, where the run from rest still rose by 2.7 mV/us at its end. The sign-off's warm starts
therefore stand 5 mV above a start from rest at tt (8.7458 V), 26 mV below it at fast (9.5907 V) and
53 mV above it at slow 125 C (6.2425 V), less as that run still rises, against rows of 150 mV; the
model's error at slow 125 C is 125 mV against the run from rest. The slice holds its nodes stiff, so a larger bank's stronger gate drive shows in full,
while in the pump most of a transfer is charge sharing and the larger leak dominates. The model ranks
CODE 2 and 3 above CODE 0 and 1 where the transistors rank them below at tt and slow, so it cannot yet
stand in for the transistors in choosing a code. A slice whose measured nodes float on their own
capacitors and are reset in the other half cycle ranked the codes correctly at tt but lost 4% of the
charge there and 26% of CODE 2 and 3 at slow, and a slice whose middle nodes were left to the switches
ranked them correctly at tt and slow but was 10 to 13% low at tt and 264 mV high in the unregulated
output at slow (failure notes). The earlier model met the locked row within 10 mV because the row's
condition was its own fit point; it is not kept.

### C_LK code against load

`make model-params` (at c379efa, the run that wrote the committed parameter files) also runs the model
at every code and corner with 20, 50, 100 and 200 uA, nominal TRIM, over 10,000 cycles after 20 us, and
counts the enabled cycles. On the model the best code does not move with load: CODE 2 at tt and fast
and CODE 1 at slow at every load (at slow and 200 uA CODE 0 and 3 pump every cycle and no longer
regulate). The transistors' best code at 100 uA is CODE 1 at tt, with the most enabled cycles
for CODE 2 and 3 (`regulation`, sign-off run), so the model's choice of code is not yet the
transistors'; whether the optimum moves with load is therefore not shown.

## Layout

The pump core is drawn by `layout/filkor_pump.py` with klayout.db. It is 815.3 x 571.5 um (0.466 mm2), with zero DRC
errors in the kit's KLayout deck and in Magic's rules and an LVS match. From the top: the coupling MIM
array (unit arrays of 33.34 um, 27 units for the 60 pF of node 1, 9 for each 20 pF, 18 for each 40 pF
half, OUT's pair last with its lower plate joined to the dummy column beside it, a dummy column at
each end, the midpoint resistors under the series pairs), the row of plate
drivers under their plates, the VDD and VSS straps, the met4 lane that joins each chain node to its two
stages, the signal channel and the row of stages. The extracted pump holds 258 transistors; the
drivers are drawn in fingers of up to 94 um to keep it so.

Extraction takes capacitance only, so the wiring resistance is held negligible by construction: every
net that carries edge or output current runs on met3 or met4 straps. The layout script writes the
worst path of each net from its drawn squares (met3 and met4 0.047, met1 and met2 0.125 Ohm a square)
and its via cuts (via1 4.5, via2 and via3 3.41 Ohm each):

| Net | Path | Worst resistance |
|---|---|---|
| P1 | three drivers' output buses and drain stripes, met3 neck to the plate | 1.15 Ohm |
| P2 to P6 | the driver's output bus and drain stripes, met3 neck to the plate | 3.46 Ohm |
| n1 to n6 | plate, met4 riser, met4 lane, via3, met3 lift, via2, the stage's 2 um met2 track and the transfer switch's landing | 4.45 to 4.87 Ohm |
| OUT | stage 6's landing, lift and the met4 lane to the pin at the right edge, past its capacitor's riser | 4.95 Ohm |
| m4 to m6, mout | the via3 column that joins the series pair's plates | 0.02 Ohm |
| VDD | pin, 16 um met3 strap to the farthest driver, its source stripes | 3.57 Ohm |
| VSS | pin, 16 um met3 strap, met2 stub under the VDD strap, source stripes | 4.52 Ohm |

With these resistances added to the pump schematic at every connection (`make wiring-check`,
commit 455045f), the one-stage charge per cycle at 7.0 V falls by 1.4 to 1.6% at tt, 1.8 to 2.9% at slow and 1.2 to 1.8% at fast over the four codes, within the
3% the wiring is held to. Between the blocks, `filkor_top.spice` carries 4 Ohm and 100 fF on each
phase and predriver net, 0.3 to 0.6 Ohm on the supplies and 1.2 Ohm on OUT, for an assembly with the
clock generator beside the pump's driver row.

The calibration logic is routed by the stock OpenROAD flow (`cal_flow`) in 3,542 um2 of cells. The
clock generator, divider, comparator and calibration sink are not drawn yet.

![Pump core](filkor_pump_layout.png)

## Crossings

Each block's shortest bench was run at the crossings of the ranges (`make crossings`, commit
b032074, pump extracted). The divider, comparator and pump hold their targets at all four. The
clock generator's RC-timed windows are missed where the passives run against the transistors: at ss with
high R and C the gap reaches 3.8 ns, DPHx falls 3.9 ns after its phase and STROBE comes 16.5 ns after
CLK; at ff with low R and C the gap is 1.39 ns and STROBE 7.7 ns after CLK. The phases never overlap
there, but the whole circuit has not been run at those crossings. The table is in the design review.

The whole circuit is run in regulation at every crossing of the supply and temperature ranges with tt,
ss and ff silicon, each with its own R and C (nominal, low and high): three points in the sign-off
(slow, fast and fast at -40 C) and the other nine by `make ripple-crossings` (commit 487fcce, extracted
pump, every code, the production trim of each silicon). The ripple is the largest over all four codes,
not only the judged ones:

| Silicon | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt | 123 mV | 101 mV | 197 mV | 163 mV |
| ss, low R and C | 110 mV (sign-off) | 94 mV | 182 mV | 158 mV |
| ff, high R and C | 134 mV | 109 mV | 208 mV (sign-off) | 172 mV (sign-off) |

Every point regulates within 2% of 7.00 V, starts within 7.2 us and keeps every device within its
rating, by 0.54 V at the least (tt, 1.98 V, -40 C).

## Departures from the published design

The published pump was built in a 1 um process with an 18 nm gate oxide and MOS coupling capacitors.
Filkor differs in three ways:

- Every transistor of the analog blocks is a 5 V g5v0d10v5 device. The 1.8 V devices of SKY130 are
  rated to 1.95 V, below the 1.98 V supply, and most pump nodes are far above the supply anyway.
- The coupling capacitors are cap_mim_m3_1, which are linear and have no threshold, in place of MOS
  capacitors. The MIM is rated to 5.0 V, so every capacitor that could see more (stages 4 to 6
  and the pump's own 20 pF on OUT) is two MIMs in series with a resistor pair holding the midpoint
  halfway.
- C_LK is a 2-bit bank instead of a fixed capacitor, because its best value moves with the corner. The
  bank is set on pins in the transistor benches and by the start-up calibration in the product.

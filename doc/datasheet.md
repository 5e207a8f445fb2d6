# Filkor datasheet

Filkor supplies 7.00 V at up to 100 uA for programming an embedded NOR flash. It runs from a 1.62 to
1.98 V supply with a 20 MHz clock and a 1.2 V reference. The pump is a six-stage leakage-pulled-gate
L-type charge pump. A StrongARM comparator stops the pump clock while a divided copy of OUT is above the
reference, so OUT is held by pulse skipping. A start-up calibration picks the C_LK bank code that
carries the most charge per cycle at the part's own corner and load.

All figures come from ngspice with the SKY130 models, or from the real-number model where the table
says so, and name the bench that made them. The pump core is drawn and simulated as extracted from its
layout. The clock generator, divider, comparator and calibration sink are simulated as schematics.

## Operation

When EN rises, the clock generator starts to pass whole pump cycles. A cycle runs from one falling
edge of CLK to the next. In the first half PHA and the drivers P2, P4 and P6 are high, and node 6 hands
its charge to OUT. In the second half PHB and P1, P3 and P5 are high. About 10 ns after CLK rises, the
comparator strobes and compares the divider tap FB with REF. If FB is above REF at the next falling edge
of CLK, that cycle is skipped with both phases low. OUT therefore rises by one pulse of charge and
droops under the load until the comparator asks for the next pulse. PUMP_ON is high for every enabled
cycle.

Each transfer switch is a pMOS whose gate is pulled down at turn-on by charge that a small capacitor
C_LK takes from it (equation 1 of Chung and Shin, section 2):

    delta V_G = (2 VDD - VTN) x C_LK / C_G

The drop, and so the switch's overdrive, holds until the switch turns off. The right C_LK depends on
load and corner, so it is a 2-bit bank set by CODE[1:0], and `filkor_cal` chooses it once after reset.

## Pins

`filkor_top` holds the analog blocks. `filkor_cal` is standard-cell logic placed beside it on the same
supply and clock.

| Pin | Block | Direction | Description |
|---|---|---|---|
| VDD, VSS | both | supply | 1.62 to 1.98 V |
| CLK | both | input | 20 MHz clock |
| EN | both | input | pump enable, active high; the first EN after reset also starts the calibration |
| REF | `filkor_top` | input | 1.2 V reference |
| TRIM[3:0] | `filkor_top` | input | production trim code, nominal 8 |
| CODE[1:0] | `filkor_top` in, `filkor_cal` out | | C_LK bank code (60, 80, 100 and 120 fF) |
| OUT | `filkor_top` | output | program supply |
| PUMP_ON | `filkor_top` out, `filkor_cal` in | | high for every enabled pump cycle |
| ABOVE | `filkor_top` out, `filkor_cal` in | | comparator decision, high while FB is above REF |
| CAL_LOAD | `filkor_cal` out, `filkor_top` in | | turns on the 100 uA calibration sink on OUT; pulled down inside `filkor_top` |
| RST_N | `filkor_cal` | input | asynchronous reset, active low, released on CLK |
| DONE | `filkor_cal` | output | calibration finished |
| CAL_OK | `filkor_cal` | output | with DONE, a code was kept; low if every code was dropped |

## Electrical characteristics

From the sign-off run that CI makes of `signoff/filkor.toml` at commit bb35b40, with 100 uA and 100 pF
on OUT and the production trim. The pump is extracted from its layout, and the clock generator,
divider, comparator and calibration sink are schematics. Rows marked model come from the real-number
model with that corner's block runs. Where a figure depends on CODE, the worst of the judged codes is
given: the reset code CODE 1, the code with the fewest enabled cycles, and any code within 5% of its
count.

| Parameter | Condition | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|---|
| Mean output | after trim | 7.017 V | 6.989 V | 7.033 V | 7.00 V +/-2% | `regulation` |
| Mean output, 8 mismatch samples | CODE 1 | 6.949 to 7.020 V over the three corners | | | 7.00 V +/-2% | `regulation` |
| Error before trim, 8 samples | TRIM 8, 27 C, 1.8 V | -0.41 to +0.58% over the three corners | | | reported | `regulation` |
| Start-up | EN to mean within 2% | 3.95 us | 6.96 us | 4.05 us | 10 us | `regulation` |
| Ripple | peak to peak | 174 mV | 125 mV | 184 mV | 250 mV | `regulation` |
| Supply power | in regulation | 2.17 mW | 2.14 mW | 2.48 mW | 3.4 mW at tt | `regulation` |
| Least margin to a device rating | whole run, every code | 1.18 V | 1.28 V | 1.18 V | 0 V | `regulation` |
| Unregulated output | clock never gated | 10.19 to 10.28 V | 8.85 V (-40 C), 8.53 V (125 C) | 11.18 to 11.24 V | 7.6 V at slow | `unregulated`; tt and fast from `model_agreement` |
| Least rating margin, unregulated | clock never gated | | 0.80 V (-40 C), 0.98 V (125 C) | | 0 V at slow | `unregulated` |
| Advantage over a Dickson pump | same capacitors, unregulated | 5.98 V | | | 3.0 V | `dickson` |
| Model against transistors | unregulated, CODE 1 and 3 | 4.9 mV | 6.2 mV | 4.0 mV | 150 mV | `model_agreement` |
| Calibrated code's enabled cycles over the best code's | 1 ms, model | 0.00% | 0.00% | 0.00% | 5% | `calibration` |
| Mean output, model | 100 uA, CODE 1 | 7.020 V | | | 7.00 V +/-2% (own row) | `model_regulation` |
| Mean output, model | 200 uA, CODE 1 | 6.970 V | | | 7.00 V +/-2% (stretch) | `model_regulation` |
| Calibration sink | OUT 5 to 8 V, CAL_LOAD high | 102.4 to 105.4 uA | 89.8 to 101.8 uA | 108.7 to 109.0 uA | 80 to 120 uA (own row) | `calload` |
| Calibration sink off | OUT 0 to 10.9 V, CAL_LOAD low or open | 0.63 nA | 0.67 nA | 18.6 nA | 1000 nA (own row) | `calload` |
| Least gate and leak node | first 0.8 us after EN | -0.72 V | -0.81 V | -0.45 V | -0.3 V (own target, missed) | `startup_gates` |
| Node 1 high level | OUT held at 7.0 V, worst code | 3.39 V | | | 3.3 V at tt (own target) | `stage_onestage` |

The unregulated output at tt and fast comes from the transistor runs of `model_agreement` at the codes
it judges. There OUT passes what the devices are rated for (the least margin is -0.13 V at tt and -1.12 V at fast), which
the specification does not ask of the unregulated output away from the slow corner. The Dickson
comparison uses its own 8 us run at tt, which gives 9.55 V for the L-type pump against 3.57 V.

The gates and leak nodes of the output switch dip below -0.3 V in the first cycles after EN, while OUT
is still near 0 V, because node 6 pulls the output switch's gate down through M1 and the first leak
shares the gate with a freshly reset leak node. Three attempts are in the failure notes, and this is
open.

Noise is an estimate from `comparator_noise`, run by `signoff sim` at the three corners, since the CI
run at bb35b40 predates that bench. ngspice has no periodic noise analysis and its devices are silent in
transient, so the comparator's noise comes from `.noise` around a state held like its first phase, and
the divider's from `.noise` at its operating point with TRIM 8. Both are integrated from 1 Hz to 1/(2
T), where T is the comparator's first phase, from the strobe until OP and ON leave VDD. The latch phase
after it is left out. Figures are rms, for one decision.

| | tt | slow | fast |
|---|---|---|---|
| First phase T | 0.53 ns | 0.70 ns | 0.42 ns |
| Divider and FB wire, at the comparator's input | 29.7 uV | 27.0 uV | 33.5 uV |
| Comparator, referred to its input | 349 uV | 273 uV | 472 uV |
| Both, referred to OUT | 2.04 mV (0.029%) | 1.60 mV (0.023%) | 2.76 mV (0.039%) |

## C_LK bank

Each bank is built from one 20 fF MIM unit: three units always on, one for CODE0 and two for CODE1, so
the codes give 60, 80, 100 and 120 fF. The leak's charge grows with 2 VDD - VTN, while the loss at
turn-off grows with the depth of the gate drop, so the best bank moves with the corner.

Charge per enabled cycle into OUT held at 7.0 V, from the CI run at bb35b40, extracted pump. The first
table is `stage_onestage`, where ideal phases through 10 Ohm drive the pump. The second is the pulse
runs that `calibration` makes for the model, where the clock generator drives it.

| CODE | C_LK | tt | slow | fast |
|---|---|---|---|---|
| 0 | 60 fF | 13.00 pC | 9.13 pC | 13.56 pC |
| 1 | 80 fF | 13.72 pC | 9.18 pC | 14.81 pC |
| 2 | 100 fF | 14.06 pC | 8.91 pC | 15.73 pC |
| 3 | 120 fF | 14.26 pC | 8.83 pC | 16.28 pC |

| CODE | tt | slow | fast |
|---|---|---|---|
| 0 | 13.96 pC | 9.98 pC | 14.20 pC |
| 1 | 14.81 pC | 10.58 pC | 15.55 pC |
| 2 | 15.27 pC | 10.59 pC | 16.61 pC |
| 3 | 15.47 pC | 10.61 pC | 17.08 pC |

With ideal phases CODE 1 is the best at slow, and it is the reset code. With the clock generator the
slow corner's codes 1 to 3 lie within 0.3% of each other. The load and divider take about 5.2 pC a
cycle. The gate drop of stage 3 at turn-on is 1.92 to 2.35 V at tt, where equation 1 with a 0.2 pF gate
node gives 0.82 to 1.64 V. The measured drop also holds the gate's coupling to node k+1 as it falls,
and the clamp diodes limit the source-gate voltage near 2.7 V, so equation 1 only follows it at fast
(1.06 to 1.53 V against 0.97 to 1.93 V).

## Calibration

`filkor_cal` calibrates once, on the first EN after reset. It turns on the calibration sink and takes
the codes in the order 1, 2, 3, 0, so start-up runs under the reset code. For each code it waits for
the first ABOVE, lets the loop settle for 64 cycles and then counts the cycles with PUMP_ON high over a
window of 1024 cycles. A code that never brings ABOVE within 1024 cycles, or whose window is full, is
dropped. The code with strictly the fewest enabled cycles is kept, so a tie keeps the earlier code.
At the end the sink turns off, CODE holds the kept code until the next reset, and DONE and CAL_OK rise.

| State | CODE | CAL_LOAD | Leaves when |
|---|---|---|---|
| IDLE | 1 | 0 | EN, after its two-flop synchroniser, is high |
| WAIT_ABOVE | code under test | 1 | ABOVE is sampled high, or 1024 cycles pass (code dropped) |
| SETTLING | code under test | 1 | 64 cycles pass |
| COUNTING | code under test | 1 | 1024 cycles pass; the count is judged and the next code taken |
| FINISHED | kept code, or 1 | 0 | RST_N only; DONE is high |

EN low before FINISHED returns the logic to IDLE with CODE 1 and the sink off, and the calibration
starts again at the next EN. PUMP_ON and ABOVE are sampled on the rising edge of CLK, 25 ns from their
changes. A calibration takes 4,400 cycles (220 us) when every code regulates.

The host must apply its programming load only after DONE. The calibration ranks the codes under the
sink, which stands for the programming load, and a load that changes during the windows can rank them
wrongly. With the host load already on, the slow corner cannot carry the sink as well, and at 1.2 times
the sink every code is dropped, so DONE rises with CAL_OK low and CODE 1.

`calibration` runs the logic on the model at each corner of the CI run at bb35b40. The logic calibrates
without host load, and then every code is held in turn and counted over 1 ms (20,000 cycles) under the
100 uA host load:

| Corner | Sink | Code kept | Cycles to DONE | Enabled cycles of the kept code | Over the best code |
|---|---|---|---|---|---|
| tt | 102.7 uA | 3 | 4,396 | 6,484 | 0.00% |
| slow | 92.9 uA | 1 | 4,409 | 9,539 | 0.00% |
| fast | 108.8 uA | 3 | 4,398 | 5,814 | 0.00% |

`make model-sweeps` (commit be64e91, model) repeats it with the sink at 0.8, 1 and 1.2 times its level
and with the 100 uA host load absent or already present during calibration. The kept code is within
0.15% of the best in all 18 cases. In one case the logic keeps nothing: at slow with 1.2 times the sink
and the host load present, the pump cannot carry 211 uA, every code is dropped, and DONE rises with
CAL_OK low and CODE 1 (itself within 0.15% of the best). At tt and fast every case keeps CODE 3.

The logic's testbench (`cal_logic`, Icarus, on the model) passes its eight cases: a code that wins by
about 1%, a tie, a code that never regulates, every code failing, a load step during a window, EN
dropping mid-calibration, a reset in every state and EN pulsing after DONE. The reset test makes 616
checks across seven resets, four of them with EN, PUMP_ON and ABOVE unknown, and finds no unknown
output. Through the stock OpenROAD flow on sky130hd the logic has 19.74 ns of setup slack and 0.20 ns
of hold slack at the slow and fast Liberty corners with a 5% derate, and no route or antenna
violation.

## Production trim

TRIM[3:0] shorts binary-weighted segments at the VSS end of the string. The divider is trimmed once, at
27 C and 1.8 V, with CODE 1 and the 100 uA load. The tester measures the mean of OUT at TRIM 8, predicts
every other code from the divider's tap ratio and programs the code closest to 7.00 V. The code is then
held at every supply and temperature. The prediction was within 6 mV of a run at the predicted code in
the mismatch samples, against a step of 30 to 38 mV. OUT that puts FB at 1.2 V, from the divider's tap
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

## Start-up and ripple

![Start-up and regulation at the typical corner, extracted pump](startup_ripple.png)

The plot is made by `make plots` (`scripts/datasheet_plots.py`) from a whole-circuit run at tt with
TRIM 8 and CODE 1, extracted pump.

## Output against load

![Mean output, ripple and enabled share against load on the model](model_load.png)

From `make model-sweeps` at commit be64e91 (`scripts/model_sweeps.py`, which also draws the plot), on
the model with nominal TRIM, each corner's parameters from its own block runs and every code held. The
sweep is on the model only, so it shows the loop's behaviour and not the transistors' stress.

| Load | tt mean, ripple | slow mean, ripple | fast mean, ripple |
|---|---|---|---|
| 0 uA | 7.073 to 7.080 V, 144 to 159 mV | 7.050 to 7.057 V, 103 to 110 mV | 7.077 to 7.084 V, 146 to 175 mV |
| 100 uA | 7.022 to 7.031 V, 193 to 209 mV | 6.998 to 7.005 V, 150 to 160 mV | 7.022 to 7.038 V, 196 to 219 mV |
| 150 uA | 6.994 to 7.006 V, 152 to 234 mV | 6.973 to 6.979 V, 173 to 182 mV | 6.993 to 7.013 V, 216 to 250 mV |
| 200 uA | 6.959 to 6.975 V, 201 to 255 mV | 6.926 to 6.955 V, 100 to 206 mV | 6.964 to 6.984 V, 228 to 266 mV |
| 250 uA | 6.944 to 6.956 V, 251 to 272 mV | 5.94 to 6.34 V, not regulating | 6.946 to 6.959 V, 261 to 290 mV |

The mean falls by about 0.5 mV per uA of load. The pump runs out of charge at slow between 200 and
250 uA: at 200 uA CODE 0 is already enabled in every cycle, and at 250 uA no code holds 7 V. From
150 uA at fast and 200 uA at tt, the ripple of the strongest codes passes 250 mV. Both are outside the
specification's 100 uA load, where the transistor runs give the ripple row.


## Model

The real-number model (`model/filkor_model.sv`) covers the pump, divider, comparator and clock gate.
Every enabled cycle hands OUT the charge of a six-stage chain:

    q = (VDD + N (VDD C/(C + Cp) - q_lost/(C + Cp)) - V_OUT) / (N/(C + Cp) + f R_series)

so that in steady state with a load I each stage steps by VDD C/(C + Cp) - q_lost/(C + Cp) - I/(f(C + Cp)),
less the series loss. N is 6 and f is 20 MHz. The charge lost each cycle, q_lost, holds the C_LK leak and
the switches' backward conduction at turn-off together, because a held run sees only their sum. The
first pulse after a stop is scaled by its own ratio. The comparator decides 10 ns after each rising
CLK edge from V_OUT times the divider ratio against REF plus its offset, and the gate decides at each
falling edge.

| Parameter | Source |
|---|---|
| C | AC current of one 20 pF stage MIM at 1 MHz, at the corner |
| Cp | extracted capacitance on stage nodes n2 to n6, without the node's own phase and midpoint |
| effective step and series loss, per code | charge per cycle into OUT held at 7.0 V and near the corner's unregulated output (10.2, 8.8 and 11.2 V at tt, slow and fast), clock generator driving the extracted pump |
| first-pulse ratio, per code | the isolated pulse after two stopped cycles, at 7.0 V |
| divider ratio and current | operating point at 7.0 V, TRIM 8 |
| comparator offset | `comparator_offset.sp` at the corner |
| calibration sink | operating point of `filkor_calload` at 7.0 V with CAL_LOAD high |

Every model bench makes these block runs at its own corner. A first fit through 6.5 and 7.5 V put the
model 0.2 to 4.4 V above the transistors' unregulated output, because the charge falls faster above
7.5 V, so the upper level now sits near the unregulated output (see the failure notes).


## Layout

The pump core is drawn by `layout/filkor_pump.py` with klayout.db. It is 659.1 x 386.7 um (254,866 um2),
with zero DRC errors in the kit's KLayout deck and Magic's rules and an LVS match. The six stages are
one cell placed in one orientation, every C_LK bank is built from one 3.04 um unit MIM with a dummy
column at each end, and the coupling capacitors are arrays of 33.34 um units (27 for the 60 pF of node 1,
9 for each 20 pF, 18 for each 40 pF half) with a dummy column at each end of the array. The extracted
pump costs about 1.3 times the schematic's CPU time. The calibration logic is routed by the stock
OpenROAD flow (`cal_flow`) in 3,542 um2 of cells at 43% utilisation. The clock generator, divider, comparator and calibration
sink are not drawn yet.

![Pump core](filkor_pump_layout.png)

## Crossings

Each block's shortest bench was run at the crossings of the ranges (`make crossings`). The divider,
comparator and pump hold their targets at all four. The clock generator's RC-timed windows are missed
where the passives run against the transistors (gap 3.9 ns and STROBE 16.5 ns after CLK at ss with high
R and C, gap 1.03 ns at ff with low R and C). The phases never overlap there, but the whole circuit has
not been run at those crossings. The table is in the design review.

## Departures from the published design

The published pump was built in a 1 um process with an 18 nm gate oxide and MOS coupling capacitors.
Filkor differs in three ways:

- Every transistor is a 5 V g5v0d10v5 device. The 1.8 V devices of SKY130 are rated to 1.95 V, below
  the 1.98 V supply, and most pump nodes are far above the supply anyway.
- The coupling capacitors are cap_mim_m3_1, which are linear and have no threshold, in place of MOS
  capacitors. The MIM is rated to 5.0 V, so every capacitor that could see more (stages 4 to 6)
  is two MIMs in series with a resistor pair holding the midpoint halfway.
- C_LK is a 2-bit bank instead of a fixed capacitor, because its best value moves with load and
  corner. The bank is set on pins in the transistor benches and by the start-up calibration in the
  product.

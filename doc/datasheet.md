# Filkor datasheet

Filkor supplies 7.00 V at up to 100 uA for programming an embedded NOR flash. It runs from a 1.62 to
1.98 V supply with a 20 MHz clock and a 1.2 V reference. All figures on this page come from ngspice
with the SKY130 models and name the bench that made them. The pump core is drawn and simulated as
extracted from its layout, and the clock generator, divider and comparator as schematics.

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
load and corner, so it is a 2-bit bank set by CODE[1:0].

## Electrical characteristics

From the sign-off run that CI makes of `signoff/filkor.toml` (commit a66f25b), 100 uA and 100 pF on OUT,
production trim, extracted pump. Where a figure depends on CODE, the worst of the judged codes is given
(the reset code CODE 1, the code with the fewest enabled cycles and any within 5% of its count).

| Parameter | Condition | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|---|
| Mean output | after trim | 7.018 V | 6.989 V | 6.995 V | 7.00 V +/-2% | `regulation` |
| Mean output, 8 mismatch samples | CODE 1 | 6.951 to 7.055 V over the three corners | | | 7.00 V +/-2% | `regulation` |
| Error before trim, 8 samples | TRIM 8, 27 C, 1.8 V | -0.36 to +0.61% over the three corners | | | reported | `regulation` |
| Start-up | EN to mean within 2% | 3.95 us | 6.94 us | 4.09 us | 10 us | `regulation` |
| Ripple | peak to peak | 175 mV | 138 mV | 206 mV | 250 mV | `regulation` |
| Supply power | in regulation | 2.15 mW | 2.11 mW | 2.48 mW | 3.4 mW at tt | `regulation` |
| Unregulated output | clock never gated | 9.55 V | 8.86 V (-40 C), 8.54 V (125 C) | | 7.6 V at slow | `unregulated`, `dickson` |
| Dickson pump, same capacitors | unregulated | 3.57 V | | | | `dickson` |
| Least margin to a device rating | whole run, every code | 1.18 V | 1.27 V | 1.19 V | 0 V | `regulation` |
| Least gate and leak node | first 0.8 us after EN | -0.72 V | -0.81 V | -0.45 V | -0.3 V (own target, missed) | `startup_gates` |
| Node 1 high level | OUT held at 7.0 V, worst code | 3.39 V | 3.07 V | 3.74 V | 3.3 V at tt (own target) | `stage_onestage` |

The unregulated output at tt comes from the `dickson` bench, whose 8 us run has not quite settled.

The ripple row is judged on the codes the product runs. At fast, CODE 2 gives 258 mV in the same run,
over the limit, but its 13 enabled cycles in the 2 us window are 8% above the 12 of CODE 3, so it is not
judged. A calibration that settled on CODE 2 at fast would miss the ripple row.

The gates and leak nodes of the output switch dip below -0.3 V in the first cycles after EN, while OUT
is still near 0 V, because node 6 pulls the output switch's gate down through M1 and the first leak
shares the gate with a freshly reset leak node. Three attempts are in the failure notes, and this is
open.

Noise has not been estimated.

## C_LK bank

Each bank is built from one 20 fF MIM unit: three units always on, one for CODE0 and two for CODE1, so
the codes give 60, 80, 100 and 120 fF. The best bank moves from the smallest at slow to the largest at
tt and fast, because the leak's charge grows with 2 VDD - VTN while the turn-off loss at slow grows with
the depth of the gate drop. CODE 1, the best at slow, is the reset code that runs until calibration.

Charge per enabled cycle into OUT held at 7.0 V, from `stage_onestage` in the CI run, extracted pump:

| CODE | C_LK | tt | slow | fast |
|---|---|---|---|---|
| 0 | 60 fF | 13.00 pC | 9.13 pC | 13.56 pC |
| 1 | 80 fF | 13.72 pC | 9.18 pC | 14.81 pC |
| 2 | 100 fF | 14.06 pC | 8.91 pC | 15.73 pC |
| 3 | 120 fF | 14.26 pC | 8.83 pC | 16.28 pC |

The load and divider take about 5.2 pC a cycle. The gate drop of stage 3 at turn-on is 1.92 to 2.35 V
at tt, where equation 1 with a 0.2 pF gate node gives 0.82 to 1.64 V. The measured drop also holds the
gate's coupling to node k+1 as it falls, and the clamp diodes limit the source-gate voltage near 2.7 V,
so equation 1 only follows it at fast (1.06 to 1.53 V against 0.97 to 1.93 V).

## Layout

The pump core is drawn by `layout/filkor_pump.py` with klayout.db. It is 659.1 x 386.7 um (254,866 um2),
with zero DRC errors in the kit's KLayout deck and Magic's rules and an LVS match. The six stages are
one cell placed in one orientation, every C_LK bank is built from one 3.04 um unit MIM with a dummy
column at each end, and the coupling capacitors are arrays of 33.34 um units (27 for the 60 pF of node 1,
9 for each 20 pF, 18 for each 40 pF half) with a dummy column at each end of the array. The extracted pump costs about 1.3 times
the schematic's CPU time.

![Pump core](filkor_pump_layout.png)

## Crossings

Each block's shortest bench was run at the crossings of the ranges (`make crossings`). The divider,
comparator and pump hold their targets at all four. The clock generator's RC-timed windows are missed
where the passives run against the transistors (gap 3.9 ns and STROBE 16.5 ns after CLK at ss with high
R and C, gap 1.03 ns at ff with low R and C). The phases never overlap there, but the whole circuit has
not been run at those crossings. The table is in the design review.

## Trim

TRIM[3:0] shorts binary-weighted segments at the VSS end of the string. OUT that puts FB at 1.2 V, from
the divider's tap ratio at tt:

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

## Waveforms

![Start-up and regulation at the typical corner, extracted pump](startup_ripple.png)

The plot is made by `make plots` (`scripts/datasheet_plots.py`) from a whole-circuit run at tt with
TRIM 8 and CODE 1, extracted pump.


## Departures from the published design

The published pump was built in a 1 um process with an 18 nm gate oxide and MOS coupling capacitors.
Filkor differs in three ways:

- Every transistor is a 5 V g5v0d10v5 device. The 1.8 V devices of SKY130 are rated to 1.95 V, below
  the 1.98 V supply, and most pump nodes are far above the supply anyway.
- The coupling capacitors are cap_mim_m3_1, which are linear and have no threshold, in place of MOS
  capacitors. The MIM is rated to 5.0 V, so every capacitor that could see more (stages 4 to 6)
  is two MIMs in series with a resistor pair holding the midpoint halfway.
- C_LK is a 2-bit bank instead of a fixed capacitor, because its best value moves with load and
  corner. The bank is set on pins in the benches and by a start-up calibration in the product.

## Production trim

The divider is trimmed once, at 27 C and 1.8 V, with CODE 1 and the 100 uA load. The tester measures
the mean of OUT at TRIM 8, predicts every other code from the divider's tap ratio and programs the code
closest to 7.00 V. The code is then held at every supply and temperature. The prediction was within
6 mV of a run at the predicted code in the mismatch samples, against a step of 30 to 38 mV, so the
`regulation` bench checks it by a run only where the corner is the production point.

# Filkor datasheet

Filkor supplies 7.00 V at up to 100 uA for programming an embedded NOR flash. It runs from a 1.62 to
1.98 V supply with a 20 MHz clock and a 1.2 V reference. All figures on this page come from
simulations of the schematic in ngspice with the SKY130 models, and each names the bench that made it.
No layout has been drawn or extracted yet.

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

Schematic, from the sign-off run of `signoff/filkor.toml`, 100 uA and 100 pF on OUT, production trim.
Where a figure depends on CODE the worst code is given.

| Parameter | Condition | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|---|
| Mean output | after trim | 7.003 V | 5.90 V | 7.024 V | 7.00 V +/-2% | `regulation` |
| Mean output, 8 mismatch samples | CODE 2 | 6.98 to 7.01 V | 6.69 to 6.73 V | 6.99 to 7.04 V | 7.00 V +/-2% | `regulation` |
| Error before trim, 8 samples | TRIM 8, 27 C, 1.8 V | -0.27 to +0.30% | | | reported | `regulation` |
| Start-up | EN to mean within 2% | 5.3 us | over 13 us | 4.1 us | 10 us | `regulation` |
| Ripple | peak to peak | 111 mV | not settled | 135 mV | 250 mV | `regulation` |
| Supply power | in regulation | 2.66 mW | | | 3.4 mW | `regulation` |
| Unregulated output | clock never gated | 9.0 V | 7.51 V (-40 C), 7.66 V (125 C) | | 7.6 V | `unregulated`, `pump_unregulated` |
| Dickson pump, same capacitors | unregulated | 3.6 V | | | | `dickson` |
| Least margin to a device rating | whole run | 1.46 V | 1.47 V | 1.35 V | 0 V | `regulation` |

The slow corner (ss, 1.62 V, -40 C, low MIM) is the open problem. The pump gives 7.2 to 7.8 pC per
cycle at 7 V there against 5 pC of load, so OUT takes more than 11 us to rise, and at -40 C the weakest
code is still rising at 7.51 V after 20 us.

## C_LK bank

The gate node of each transfer switch (M1 25/0.5 um, M3, the diode clamp and a 0.14 pF capacitor to DY)
is about 0.38 pF. The bank is sized by equation 1 for that node. The 0.14 pF capacitor also kicks the
gate down by its own VDD step when DY falls, and lifts it as X falls, which stops reverse conduction
sooner.

| CODE | C_LK | Gate drop at tt (`stage_onestage`) | Equation 1 with the kick |
|---|---|---|---|
| 0 | 180 fF | 1.89 V | 1.91 V |
| 1 | 190 fF | 1.97 V | 1.98 V |
| 2 | 200 fF | 2.02 V | 2.05 V |
| 3 | 210 fF | 2.09 V | 2.12 V |

The codes are close together on purpose. Below about 180 fF the pump starts too slowly at -40 C, and
above about 210 fF the deeper gate loses output through reverse current.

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

![Start-up and regulation at the typical corner, schematic](startup_ripple.png)

The plot is made by `make plots` (`scripts/datasheet_plots.py`) from a whole-circuit run at tt with
TRIM 8 and CODE 2.


## Departures from the published design

The published pump was built in a 1 um process with an 18 nm gate oxide and MOS coupling capacitors.
Filkor differs in three ways:

- Every transistor is a 5 V g5v0d10v5 device. The 1.8 V devices of SKY130 are rated to 1.95 V, below
  the 1.98 V supply, and most pump nodes are far above the supply anyway.
- The coupling capacitors are cap_mim_m3_1, which are linear and have no threshold, in place of MOS
  capacitors. The MIM is rated to 5.0 V, so every capacitor that could see more (stages 4 to 6 and OUT)
  is two MIMs in series with a resistor pair holding the midpoint halfway.
- C_LK is a 2-bit bank instead of a fixed capacitor, because its best value moves with load and
  corner. The bank is set on pins in the benches and by a start-up calibration in the product.

## Production trim

The divider is trimmed once, at 27 C and 1.8 V, with CODE 2 and the 100 uA load. The tester measures
the mean of OUT at TRIM 8, predicts every other code from the divider's tap ratio, programs the code
closest to 7.00 V and checks it. The code is then held at every supply and temperature.

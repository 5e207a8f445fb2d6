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

DATASHEET_BODY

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

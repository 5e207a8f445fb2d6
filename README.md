# Filkor

Filkor is a 7.0 V, 100 uA program supply for the embedded NOR flash of a SKY130 microcontroller. It runs
from 1.62 to 1.98 V over -40 to 125 C with a 20 MHz clock and a 1.2 V reference. The pump is a six-stage
leakage-pulled-gate L-type charge pump (Chung and Shin, New charge pump circuits for high output voltage
and large current drivability, section 2). Each pMOS transfer switch has its gate pulled down by charge
dumped into a small capacitor C_LK, so its overdrive holds until turn-off. C_LK is a 2-bit bank of
60 to 120 fF. A
StrongARM comparator compares a divided copy of OUT with the reference at every clock and stops the pump
clock while OUT is high, so OUT is held by pulse skipping.

```
            +-----------+ PHA PHB DPHA DPHB +---------------------+
 CLK ------>|           |  P1..P6 --------->|  filkor_pump        |
 EN  ------>|  filkor_  |                   |  6 stages, 7 CTMs,  |----+---- OUT
            |  clkgen   |   CODE[1:0] ----->|  C_LK banks, caps   |    |
            |           |                   +---------------------+    |
            |           |<-- ABOVE --+                                  |
            |           |-- STROBE --+--> filkor_comparator <-- FB ----+ filkor_divider
            +-----------+                   ^                          |  (TRIM[3:0])
  PUMP_ON <-----(gate)                      REF (1.2 V)                VSS
```

Every transistor is a 5 V g5v0d10v5 device, because the supply reaches 1.98 V and most pump nodes are far
above it. Capacitors are the kit's cap_mim_m3_1 and resistors its res_high_po. Each block is one
hand-written SPICE subcircuit in `analog/`, and `filkor_top` only wires them.

| Block | Contents |
|---|---|
| `filkor_clkgen` | CLK buffer, clock-gate flip-flop, RC-timed non-overlap, delayed phases DPHA and DPHB, one driver per coupling capacitor, comparator strobe |
| `filkor_pump` | input switch from VDD, five inner stages, output switch, a C_LK bank at every switch, coupling capacitors; drawn by `layout/filkor_pump.py` |
| `filkor_divider` | res_high_po string with the fixed tap FB, binary trim at the VSS end, compensation capacitors trimmed with the string |
| `filkor_comparator` | StrongARM latch with an nMOS input pair and an SR latch |
| `filkor_dickson` | pMOS Dickson pump with the same capacitors and well bias, for the comparison bench only |

## Ports of filkor_top

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| CLK | input | 20 MHz clock |
| EN | input | pump enable, active high |
| REF | input | 1.2 V reference |
| TRIM[3:0] | input | production trim code, nominal 8 |
| CODE[1:0] | input | C_LK bank code (40, 80, 120 and 160 fF) |
| OUT | output | program supply |
| PUMP_ON | output | high for every enabled pump cycle |

## Results

Figures from the sign-off run that CI makes of `signoff/filkor.toml` and `signoff/pump.toml`, with the
drawn pump extracted and the other blocks as schematics. At points without mismatch the regulation
bench runs every C_LK code and judges the reset code (CODE 0), the code with the fewest enabled cycles
and any code within 5% of its count. Mismatch samples hold the reset code.

| Row | Limit | tt (1.8 V, 27 C) | slow (ss, 1.62 V, -40 C) | fast (ff, 1.98 V, 125 C) | Status |
|---|---|---|---|---|---|
| Mean output, nominal trim, CODE 2 | 7.00 V +/-2% | 7.009 V | | | met |
| Mean output after trim, judged codes | 7.00 V +/-2% | 7.015 V | 6.985 V | 7.030 V | met |
| Mean output after trim, 8 mismatch samples | 7.00 V +/-2% | 6.958 to 7.022 V over the three corners | | | met |
| Error before trim, 8 samples | reported | -0.30 to +0.63% over the three corners | | | |
| Start-up, EN to within 2% | 10 us | 4.68 us | 8.09 us | 4.71 us | met |
| Ripple, peak to peak | 250 mV | 163 mV | 114 mV | 183 mV | met |
| Supply power in regulation | 3.4 mW | 2.02 mW | | | met |
| Least margin to a device rating | 0 V | 1.46 V | 1.59 V | 1.33 V | met |
| Unregulated output | 7.6 V | | 8.67 V (-40 C), 8.25 V (125 C) | | met |
| Least rating margin, unregulated | 0 V | | 1.01 V | | met |
| Advantage over a Dickson pump | 3.0 V | 6.36 V | | | met |
| Gates and leak nodes at start-up | -0.3 V | -0.72 V | -0.81 V | -0.40 V | missed |
| Node 1 high level (own target) | 3.3 V | 3.04 V | | | missed |

The pump core is 590.8 x 386.7 um (228,430 um2), with zero DRC errors in the kit's KLayout deck and in
Magic's rules and an LVS match. The drawn pump's own row (unregulated output at slow) is met with the
extracted pump, 8.67 V, but `signoff` holds it to the schematic because the clock generator and divider
around it have no layout, so it stands in `signoff/pending` with a reason that starts with 'tool:'. The
model, the calibration logic and the calibration load are not built yet. `signoff/pending` lists every
open row with its figure.

![Start-up and regulation at the typical corner, extracted pump](doc/startup_ripple.png)

![Pump core](doc/filkor_pump_layout.png)

## CPU time of the sign-off

One core each, on this machine, from the bench logs of the CI run (ngspice time). The whole `.ci/run`
is held to 150 core-minutes, because a later machine may have two cores and CI stops at 120 minutes.

| Bench | Points | Core-minutes |
|---|---|---|
| `regulation` | tt, slow, fast, and 8 mismatch samples at each | 76 |
| `unregulated` | slow at -40 and 125 C, four codes | 19.6 |
| `pump_unregulated` (`signoff/pump.toml`) | slow, four codes | 7.9 |
| `startup_gates` | tt, slow, fast, four codes | 11.7 |
| `gated` | tt, four codes | 8.0 |
| `enable_cycle` | tt | 6.0 |
| deck benches and the fault run | `function`, `dickson`, `stage_onestage`, `clkgen_timing`, `divider_step`, `comparator_resolve` | about 22 |
| whole `.ci/run` | | 160.9 (user and system) |

That run took 160.9 core-minutes and 32 minutes on 8 cores, over the budget. The windows of the
`function`, `dickson` and `startup_gates` benches and of the mismatch samples were then shortened, and
the next CI run took 231 core-minutes and 42 minutes, part of it shared with other runs on the machine.
The budget is not met yet.

## Running

Two commands, from the repository root. The first runs the whole circuit at the typical corner and prints
its figures, the second runs the tests of the project's own measurements:

```
make run
make test
```

`make run` draws the pump first (`make layout`), since the sign-off configuration simulates it extracted.
`make test` installs pytest and NumPy when they are missing. `make signoff` runs the whole sign-off,
which is what CI does after the tests, and `make crossings` runs each block's shortest bench at the
crossings of the ranges.

The project needs these tools on the machine: `signoff` (the sign-off command, which runs the benches at
every corner and judges every row), ngspice 45, Magic, Netgen and KLayout (`$PYTHON_EXE` with the
klayout module), the SKY130 PDK under `$PDK_ROOT`, and Python 3 with NumPy and pytest. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A last line of
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which also
names every row, cell and fault not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| `analog/` | the blocks and the top level, as SPICE subcircuits |
| `layout/` | the klayout.db script that draws the pump core, and its PNG renderer |
| `benches/` | ngspice decks and the command benches (Python) that the sign-off runs |
| `measure/` | the project's own measurements: raw-file reader, device ratings, output figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` |
| `doc/` | design review, design failures and the datasheet |

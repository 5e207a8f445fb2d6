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
| `filkor_calload` | switched sink of about 100 uA on OUT for the calibration, a stacked off switch and a pull-down on CAL_LOAD |
| `filkor_cal` | start-up calibration of CODE in synthesisable SystemVerilog (`rtl/`), placed beside `filkor_top` |

A real-number SystemVerilog model of the pump, divider, comparator and clock gate (`model/`) takes its
parameters from short transistor runs that each model bench makes at its own corner. It carries the
records too long for ngspice: the calibration in a long run and the output against load.

## Ports of filkor_top

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| CLK | input | 20 MHz clock |
| EN | input | pump enable, active high |
| REF | input | 1.2 V reference |
| TRIM[3:0] | input | production trim code, nominal 8 |
| CODE[1:0] | input | C_LK bank code (60, 80, 100 and 120 fF) |
| OUT | output | program supply |
| PUMP_ON | output | high for every enabled pump cycle |
| CAL_LOAD | input | calibration sink on, from `filkor_cal`; pulled down inside, held low in the transistor benches |
| ABOVE | output | comparator decision, for `filkor_cal` |

`filkor_cal` takes CLK, RST_N (asynchronous, released on CLK), EN, PUMP_ON and ABOVE, and drives
CODE[1:0], CAL_LOAD, DONE and CAL_OK. The datasheet gives its sequence.

## Results

Figures from the sign-off run that CI makes of `signoff/filkor.toml` and `signoff/pump.toml` at commit
a66f25b, with the drawn pump extracted and the other blocks as schematics. At points without mismatch
the regulation bench runs every C_LK code and judges the reset code (CODE 1), the code with the fewest
enabled cycles and any code within 5% of its count. Mismatch samples hold the reset code.

| Row | Limit | tt (1.8 V, 27 C) | slow (ss, 1.62 V, -40 C) | fast (ff, 1.98 V, 125 C) | Status |
|---|---|---|---|---|---|
| Mean output, nominal trim, CODE 2 | 7.00 V +/-2% | 7.013 V | | | met |
| Mean output after trim, judged codes | 7.00 V +/-2% | 7.018 V | 6.989 V | 6.995 V | met |
| Mean output after trim, 8 mismatch samples | 7.00 V +/-2% | 6.951 to 7.055 V over the three corners | | | met |
| Error before trim, 8 samples | reported | -0.36 to +0.61% over the three corners | | | |
| Start-up, EN to within 2% | 10 us | 3.95 us | 6.94 us | 4.09 us | met |
| Ripple, peak to peak | 250 mV | 175 mV | 138 mV | 206 mV | met |
| Supply power in regulation | 3.4 mW | 2.15 mW | | | met |
| Least margin to a device rating | 0 V | 1.18 V | 1.27 V | 1.19 V | met |
| Unregulated output | 7.6 V | | 8.86 V (-40 C), 8.54 V (125 C) | | met |
| Least rating margin, unregulated | 0 V | | 0.79 V | | met |
| Advantage over a Dickson pump | 3.0 V | 5.98 V | | | met |
| Gates and leak nodes at start-up (own target) | -0.3 V | -0.72 V | -0.81 V | -0.45 V | missed |
| Node 1 high level (own target) | 3.3 V | 3.39 V | | | met |

At fast, CODE 2 gives 258 mV of ripple in the same run. It is not judged, because its 13 enabled cycles
in the 2 us window are 8% above the 12 of CODE 3, but it is over the ripple limit, and a calibration that
settles on CODE 2 at fast would miss the row. The bench log lists every code.

The pump core is 659.1 x 386.7 um (254,866 um2), with zero DRC errors in the kit's KLayout deck and in
Magic's rules and an LVS match. The drawn pump's own row (unregulated output at slow) is met with the
extracted pump, 8.86 V, but `signoff` holds it to the schematic because the clock generator and divider
around it have no layout, so it stands in `signoff/pending` with a reason that starts with 'tool:'. The
model, the calibration logic and the calibration load are not built yet. `signoff/pending` lists every
open row with its figure.

![Start-up and regulation at the typical corner, extracted pump](doc/startup_ripple.png)

![Pump core](doc/filkor_pump_layout.png)

## CPU time of the sign-off

One core each, on this machine, from the CI run at commit a66f25b. The command benches log the ngspice
time of each run. The deck benches were timed by running each of that run's decks again with one
ngspice thread. The whole `.ci/run` is held to 150 core-minutes, because a later machine may have two
cores and CI stops at 120 minutes.

| Bench | Points | Core-minutes |
|---|---|---|
| `regulation` | tt, slow, fast, and 8 mismatch samples at each | 66.6 |
| `unregulated` | slow at -40 and 125 C, four codes | 13.8 |
| `pump_unregulated` (`signoff/pump.toml`) | slow, four codes | 6.8 |
| `startup_gates` | tt, slow, fast, four codes | 8.7 |
| `gated` | tt, four codes | 6.1 |
| `enable_cycle` | tt | 6.5 |
| `stage_onestage` | tt, slow, fast, four codes | 6.5 |
| `dickson` | tt | 6.2 |
| `function`, and its run under the planted divider fault | tt | 7.3 |
| `clkgen_timing` | tt, slow, fast | 2.5 |
| `divider_step` | tt, slow, fast | 1.4 |
| `comparator_resolve` | tt, slow, fast | 0.3 |
| tests, layout, DRC, LVS and extraction | | about 2 |
| whole `.ci/run` | | 134.3 (user and system, 26.8 minutes on 8 cores) |

The budget was met by ending the runs from zero once OUT has held in its 2% band for 0.5 us, by
predicting the production trim from one run away from the production point, by a 2 ns print step
(the regulated mean moved by 0.7 mV), by a 20 ps step in the divider bench (1 uV of tap error), by
shorter windows in the unregulated bench and by starting the gated run near its level.

## Running

Two commands, from the repository root. The first runs the whole circuit at the typical corner and prints
its figures, the second runs the tests of the project's own measurements:

```
make run
make test
```

`make run` draws the pump first (`make layout`), since the sign-off configuration simulates it extracted.
`make test` installs pytest and NumPy when they are missing. `make signoff` runs the whole sign-off,
which is what CI does after the tests. Two more targets run records too long for CI and leave their
results under `build/`: `make crossings` runs each block's shortest bench at the crossings of the
ranges, and `make model-sweeps` runs the model against load and the calibration against its sink and
host load at every corner, and redraws `doc/model_load.png`.

The project needs these tools on the machine: `signoff` (the sign-off command, which runs the benches at
every corner and judges every row), ngspice 45, Magic, Netgen and KLayout (`$PYTHON_EXE` with the
klayout module), Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the
SKY130 PDK under `$PDK_ROOT`, and Python 3 with NumPy, Matplotlib and pytest. Only a `signoff run`
whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that
failed is on the pending list, `signoff/pending`, which also names every row, cell and fault not built
yet.

## Layout of the repository

| Path | Contents |
|---|---|
| `analog/` | the blocks and the top level, as SPICE subcircuits |
| `rtl/` | the calibration logic and its timing constraints |
| `model/` | the real-number model and its testbenches |
| `layout/` | the klayout.db script that draws the pump core, and its PNG renderer |
| `benches/` | ngspice decks and the command benches (Python) that the sign-off runs, the model's block runs, and the flow script |
| `measure/` | the project's own measurements: raw-file reader, device ratings, output figures, flow reports |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements, the logic's testbench and reset test (`tests/cal/`), planted faults, and their inputs in `tests/cases/` |
| `doc/` | design review, design failures and the datasheet |

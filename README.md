# Filkor

Filkor is a 7.0 V, 100 uA program supply for the embedded NOR flash of a SKY130 microcontroller. It runs
from 1.62 to 1.98 V over -40 to 125 C with a 20 MHz clock and a 1.2 V reference. The pump is a six-stage
leakage-pulled-gate L-type charge pump (Chung and Shin, New charge pump circuits for high output voltage
and large current drivability, section 2). Each pMOS transfer switch has its gate pulled down by charge
dumped into a small capacitor C_LK, so its overdrive holds until turn-off. C_LK is a 2-bit bank of
120 to 480 fF, set by a start-up calibration. A StrongARM comparator compares a divided copy of OUT with
the reference at every clock and stops the pump clock while OUT is high, so OUT is held by pulse
skipping.

```
            +-----------+ PHA PHB DPHA DPHB +---------------------+
 CLK ------>|           |  DRIVE1..6 ------>|  filkor_pump        |
 EN  ------>|  filkor_  |                   |  6 stages, 7 CTMs,  |----+---------+---- OUT
            |  clkgen   |   CODE[1:0] ----->|  banks, drivers     |    |         |
            |           |                   +---------------------+    |   filkor_calload
            |           |<-- ABOVE --+                                  |         ^ CAL_LOAD
            |           |-- STROBE --+--> filkor_comparator <-- FB ----+ filkor_divider
            +-----------+            |      ^                          |  (TRIM[3:0])
  PUMP_ON <-----(gate)               |      REF (1.2 V)                VSS
                                     +--> ABOVE

  filkor_cal (RTL, beside filkor_top): PUMP_ON, ABOVE, EN in; CODE[1:0], CAL_LOAD, DONE, CAL_OK out
```

Every transistor of the analog blocks is a 5 V g5v0d10v5 device, because the supply reaches 1.98 V and
most pump nodes are far above it. Capacitors are the kit's cap_mim_m3_1 and resistors its res_high_po.
Each block is one hand-written SPICE subcircuit in `analog/`, and `filkor_top` only wires them, with
estimated resistance and capacitance on the nets between them. The calibration logic is sky130hd
standard cells, whose 1.8 V devices are rated to 1.95 V; the datasheet says what the 1.98 V end of the
supply means for it.

| Block | Contents |
|---|---|
| `filkor_clkgen` | CLK buffer, clock-gate flip-flop, RC-timed non-overlap, delayed phases DPHA and DPHB, a predriver for each coupling capacitor, comparator strobe |
| `filkor_pump` | input switch from VDD, five inner stages, output switch, a C_LK bank at every switch, the final two stages of each plate driver, coupling capacitors, 20 pF on OUT; drawn by `layout/filkor_pump.py` |
| `filkor_divider` | res_high_po string with the fixed tap FB, binary trim at the VSS end, compensation capacitors trimmed with the string |
| `filkor_comparator` | StrongARM latch with an nMOS input pair and an SR latch |
| `filkor_dickson` | pMOS Dickson pump with the same capacitors and well bias, for the comparison bench only |
| `filkor_calload` | switched sink of about 100 uA on OUT for the calibration, a stacked off switch and a pull-down on CAL_LOAD |
| `filkor_cal` | start-up calibration of CODE in synthesisable SystemVerilog (`rtl/`), placed beside `filkor_top` |

A real-number SystemVerilog model of the pump, divider, comparator and clock gate (`model/`) steps the
six pump nodes half cycle by half cycle, with each switch's charge from slice runs of the pump's own
stages at the bench's own corner, so every figure it is judged on is a prediction. Each block run is
made once a sign-off run for its inputs and shared by the benches that need it (`benches/blockstore.py`).
It has real ports for OUT, the host's load, REF and TRIM, and `model/params/` holds a parameter file
for each corner (`make model-params`). It carries the records too long for ngspice: the calibration in
a long run, the output against load and the best C_LK code against load.

## Ports of filkor_top

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| CLK | input | 20 MHz clock |
| EN | input | pump enable, active high |
| REF | input | 1.2 V reference |
| TRIM[3:0] | input | production trim code, nominal 8 |
| CODE[1:0] | input | C_LK bank code (120, 180, 420 and 480 fF) |
| OUT | output | program supply |
| PUMP_ON | output | high for every enabled pump cycle |
| CAL_LOAD | input | calibration sink on, from `filkor_cal`; pulled down inside, held low in the transistor benches |
| ABOVE | output | comparator decision, for `filkor_cal` |

`filkor_cal` takes CLK, RST_N (asynchronous, released on CLK), EN, PUMP_ON and ABOVE, and drives
CODE[1:0], CAL_LOAD, DONE and CAL_OK. The datasheet gives its sequence.

## Results

Figures from the sign-off run of `signoff/filkor.toml` and `signoff/pump.toml` in the CI run at commit
aeef0c7. The drawn pump is extracted, the other blocks are schematics, and rows marked model come from the
real-number model with each corner's own block runs. At points without mismatch the regulation bench
runs every C_LK code and judges the reset code (CODE 0), the code with the fewest enabled cycles and
any code within 5% of its count. Mismatch samples hold the reset code. Both configurations end in
SIGNOFF OPEN, with every failing item on the pending list.

Rows of the specification:

| Row | Limit | tt (1.8 V, 27 C) | slow (ss, 1.62 V, -40 C) | fast (ff, 1.98 V, 125 C) | Status |
|---|---|---|---|---|---|
| Mean output, nominal trim, CODE 2 | 7.00 V +/-2% | 7.014 V | | | met |
| Mean output after trim, judged codes | 7.00 V +/-2% | 7.032 V | 6.994 V | 6.986 V | met |
| Mean output after trim, 8 mismatch samples, CODE 0 | 7.00 V +/-2% | 6.967 to 7.013 V over the three corners | | | met |
| Error before trim, 8 samples | reported | -1.15 to +0.89% over the three corners | | | stretch |
| Unregulated output | 7.6 V | | 8.69 V (-40 C), 8.51 V (125 C) | | met |
| Unregulated output, drawn pump's configuration | 7.6 V | | 8.69 V (-40 C) | | pending, the neighbours are not drawn |
| Least rating margin, unregulated | 0 V | | 0.64 V (-40 C), 0.74 V (125 C) | | met |
| Advantage over a Dickson pump | 3.0 V | 5.56 V | | | met |
| Start-up, EN to within 2% | 10 us | 4.04 us | 5.23 us | 4.16 us | met |
| Ripple, peak to peak | 250 mV | 147 mV | 110 mV | 172 mV | met |
| Supply power in regulation, worst code | 3.4 mW | 2.74 mW | | | met |
| Least margin to a device rating, every code | 0 V | 1.12 V | 1.28 V | 0.54 V | met |
| Model against transistors, unregulated | 150 mV | 50.3 mV | 202.3 mV | 196.3 mV | missed at slow and fast, pending (three attempts) |
| Calibrated code's enabled cycles over the best code's (model) | 5% | 0.00% | 0.00% | 0.00% | met |
| Mean output at 200 uA (model) | 7.00 V +/-2% | 6.965 V | | | stretch, met |
| Calibration testbench failures (Icarus) | 0 | 0 | | | met |
| Unknown outputs after reset (Icarus) | 0 | 0 | | | met |
| Setup slack at slow and fast, 5% derate | 0 ns | 19.72 ns | | | met |
| Hold slack at slow, fast and fast cold, 5% derate | 0 ns | 0.19 ns | | | met |
| Route and antenna violations | 0 | 0 | | | met |

The specification holds the ripple at every corner, and fast silicon gives its largest pulse cold, so a
row of the project's own holds it at ff, 1.98 V and -40 C with high R and C: 208 mV, met, with a least
rating margin of 0.40 V there (CODE 3, the gate-source voltage of stage 5's transfer switch, 5.10 V of
5.5 V). `make ripple-crossings` runs the whole circuit at the nine other crossings of supply,
temperature and silicon (datasheet, Crossings).

Rows of the project's own, from the design review:

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Ripple at fast silicon, 1.98 V, -40 C | 250 mV | | | 208 mV | met |
| Clock generator self-check failures, the pump as its load | 0 | 0 | 0 | 0 | met |
| Tap error after a 0.2 V step, worst TRIM | 0.5 mV | 0.17 mV | 0.19 mV | 0.09 mV | met |
| Comparator resolution, 0.1 mV input | 15 ns | 3.85 ns | 6.06 ns | 2.54 ns | met |
| Comparator decisions against FB - REF beyond 1 mV | 0 | 0 | 0 | 0 | met |
| Transfer-switch gate at start-up | -0.3 V | -0.66 V | -0.76 V | -0.47 V | missed, pending |
| Leak nodes at start-up | -0.3 V | -0.67 V | -0.76 V | -0.50 V | missed, pending |
| Node 1 high level | 3.3 V | 3.32 V | | | met |
| Reset code's charge per cycle at 7.0 V | 5.3 pC | 15.12 pC | 10.71 pC | 15.80 pC | met |
| Leak node, one cycle on and three off | -0.3 V | -0.10 V | | | met |
| Isolated pulse over a continuous one | 0.9 to 1.1 | 0.988 to 1.000 | | | met |
| Rating margin, EN low for 20 us and high again | 0 V | 0.90 V | | | met |
| Calibration sink, OUT 5 to 8 V | 80 to 120 uA | 102.4 to 105.4 uA | 89.8 to 101.8 uA | 108.7 to 109.0 uA | met |
| Calibration sink off, OUT up to 10.9 V | 1000 nA | 0.63 nA | 0.67 nA | 18.6 nA | met |
| Calibration sink's bias current | 20 uA | 12.3 uA | 10.4 uA | 13.3 uA | met |
| Calibration sink, CAL_LOAD edge to 10% | 1000 ns | 1.5 ns | 3.5 ns | 5.4 ns | met |
| Calibration sink's rating margin | 0 V | 0.86 V | 0.55 V | 0.98 V | met |
| Calibration sink from any state, error after 1 us | 1% | 0.013% | 0.014% | 0.012% | met |
| Mean output at 100 uA (model) | 7.00 V +/-2% | 7.015 V | | | met |
| Model against transistors, unregulated at 200 uA, reset code | 150 mV | 19.8 mV | 72.3 mV (125 C) | 327.3 mV | missed at fast, pending |
| Model's stages against the whole pump at 7.0 V, every code | 10% | 7.6% | 27.1% | 8.5% | missed at slow, pending |
| Model's start-up against the transistors' | 15% | 4.5% | 7.4% | 4.2% | met |
| Model's ripple against the transistors' | 25 mV | 6.9 mV | 38.4 mV | 8.6 mV | missed at slow, pending |
| Model's enabled share per code against the transistors' | 3 points | 4.15 points | | | missed, pending |
| Pairs of codes the model orders the other way | 0 | 4 | | | missed, pending |

The model's enabled share was met by 0.05 points before OUT had its own capacitor, with the transistors
one count of 80 cycles lower for CODE 3. Over 400 cycles the transistors give the same share for CODE 3
with or without the capacitor, 3.4 points above the model's, so the row is open (failure notes).

On the model the calibration keeps CODE 2 at tt, CODE 1 at slow and CODE 2 at fast, its own best code
at each; the model does not rank the codes as the transistors do at tt and slow (datasheet, Model). The bank of 120, 180, 420
and 480 fF was placed from `make bank-sweep`, whose optimum moves from 100 fF at slow -40 C to 340 fF at
fast. The start-up junction charge is 1.3 to 2.7 pC over the corners (`startup_gates`).

The three planted faults are caught: the divider's trim bus reversed (`function_tt`), a short unit in
the divider's lower leg (the model's mean output at 100 uA) and the calibration keeping the code with
the most cycles (`cal_logic`). The layout fault of the drawn pump, the via that joins the bank's top
plates to their tap left out, is caught by its LVS.

The pump core, with the final two stages of its plate drivers and OUT's 20 pF capacitor, is 815.3 x
571.5 um (0.466 mm2), with zero DRC errors in the kit's KLayout deck and in Magic's rules and an LVS
match. Every net that carries edge or output current runs on met3 or met4 straps of at most 4.95 Ohm
on its worst path, from the drawn squares; added to the schematic they cost the one-stage charge
1.2 to 2.9% (`make wiring-check`). The drawn pump's own row is met with the extracted pump, 8.69 V, but
`signoff` holds it open while the clock generator and divider around it have no layout, so it stands
in `signoff/pending`. `signoff/pending` lists every open item with its figure: the two start-up rows,
which three recorded attempts have not met, the model's rows it misses, that row, and the clock
generator's windows at two crossings of the ranges that `make crossings` runs outside CI.

![Start-up and regulation at the typical corner, extracted pump](doc/startup_ripple.png)

![Pump core](doc/filkor_pump_layout.png)

## CPU time of the sign-off

CI must finish within 30 minutes of wall time on this machine's eight cores. The CI run at commit
106b389, in a fresh clone with an empty HOME, took 25.3 minutes and 178.0 core-minutes (176.5 user
and 1.5 system), with the same figures as the run at aeef0c7 above. `.ci/run` runs both
configurations at once, and every simulation of a command bench holds one of eight core slots
(`core_slot` in `benches/pumpbench.py`), shared by both configurations. Simulations side by side slow
one another: a mismatch sample's run took 32 s of CPU with eight at once and 43 s when more ran beside
them.

The model's block runs at a corner are made once in a run: `benches/blockstore.py` keeps each result
under a digest of its inputs in the run's own spec folder, and whichever of `regulation`,
`model_agreement`, `calibration` and `model_regulation` asks first makes it, so the figures below
charge each slice run to that bench (the sharing stands on the pending list). Sign-off starts its
points row by row, the locked rows first, so the project's rows whose points are single long runs
(`enable_cycle`, the ripple at fast -40 C, the 200 uA comparison at slow 125 C, `startup_gates`) come
first in `signoff/filkor.toml`.

From that run, command benches by the ngspice CPU time that their logs give for each run, deck
benches and the logic's scripts by the wall time of each point, which bounds their CPU:

| Bench | Points | Core-minutes |
|---|---|---|
| `regulation` | tt, slow, fast, fast at -40 C, and 8 mismatch samples at each corner; slice runs where it asked first | 75.8 |
| `model_agreement` | tt, slow, fast and slow 125 C: slice runs where it asked first, whole-pump pulses, transistor runs at 100 uA and, at tt, fast and slow 125 C, 200 uA | 23.1 |
| `unregulated` | slow at -40 and 125 C, four codes | 12.1 |
| `startup_gates` | tt, slow, fast, four codes, each to its last dip | 10.1 |
| `stage_onestage` | tt, slow, fast, four codes | 9.0 |
| `dickson` | tt, one run of both pumps | 8.4 |
| `enable_cycle` | tt | 8.0 |
| `pump_unregulated` (`signoff/pump.toml`) | slow, four codes | 6.9 |
| `gated` | tt, four codes | 6.7 |
| `clkgen_timing` | tt, slow, fast, into the pump | 3.6 |
| `cal_flow` | stock flow and three timing runs | 2.5 |
| `function`, and its run under the planted trim fault | tt | 2.7 |
| `cal_logic`, and its run under the planted logic fault | Icarus | 1.5 |
| `divider_step` | tt, slow, fast | 1.7 |
| `calibration` | tt, slow, fast: the sink's operating point and every block run read, then the model in Icarus | 5.2 (Icarus, by wall time) |
| `model_regulation`, and its run under the planted divider fault, which makes its own block runs | tt | 0.9 |
| `comparator_resolve`, `calload`, `calload_start` | | 0.5 |
| the rest: installs, tests, layout, DRC, LVS, extraction, Icarus in the model benches and the measurements' Python | | under 1; the rows by wall time overstate their CPU, so the rows add up to a little more than the whole |
| whole `.ci/run` | | 178.0 (25.3 minutes on 8 cores) |

The command benches hold ngspice's time step to 1 ns, because longer steps let the comparator resolve
the wrong way in quiet cycles (see the failure notes). The clock generator's bench drives the drawn
pump's plates and steps up to 0.1 ns. The regulated runs that judge the ripple open their window 2 us
after their warm start, once the limit cycle has settled, which made `regulation` the largest bench.

## Running

Two commands, from the repository root. The first runs the whole circuit in regulation at the typical
corner, with the clock generator's, divider's and comparator's benches there, and prints their figures
beside their limits in about three minutes on one core; the second runs the tests of the project's own
measurements:

```
make run
make test
```

`make run` draws the pump first (`make layout`), since the sign-off configuration simulates it extracted.
`make test` installs pytest and NumPy when they are missing. `make signoff` runs the whole sign-off,
which is what CI does after the tests. `make layout` also writes the worst-path resistance of every
strapped net of the pump next to its GDS, and `make plots` redraws the start-up plot and the layout
picture. Seven more targets run records too long for CI and leave their results under `build/`: `make
crossings` runs each block's shortest bench at the crossings of the ranges, `make ripple-crossings`
runs the whole circuit in regulation at the nine crossings of supply, temperature and silicon that the
sign-off leaves out, `make model-params` rewrites
the model's parameter files in `model/params/` from the block runs and finds the best C_LK code at 20 to
200 uA on the model, `make model-sweeps` runs the model against load and the calibration against its
sink and host load at every corner, and redraws `doc/model_load.png`, `make heavy-check` runs the
200 uA transistor runs' warm start against a 30 us run from the rest state at tt, fast and slow 125 C,
and `make bank-sweep` runs the charge per
cycle at 7.0 V against the size of the always-on C_LK segment at four corners, and redraws
`doc/bank_sweep.png` (`BANK_SWEEP_FLAGS=--schematic` runs it on the pump's schematic), and
`make wiring-check` runs the one-stage bench on the pump's schematic with and without the drawn
wiring's resistance.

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

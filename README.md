# Filkor

Filkor is a 7.0 V, 100 uA program supply for the embedded NOR flash of a SKY130 microcontroller. It runs
from 1.62 to 1.98 V over -40 to 125 C with a 20 MHz clock and a 1.2 V reference. The pump is a six-stage
leakage-pulled-gate L-type charge pump (Chung and Shin, New charge pump circuits for high output voltage
and large current drivability, section 2). Each pMOS transfer switch has its gate pulled down by charge
dumped into a small capacitor C_LK, so its overdrive holds until turn-off. C_LK is a 2-bit bank. A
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
| `filkor_pump` | input switch from VDD, five inner stages, output switch, a C_LK bank at every switch, coupling capacitors, 40 pF on OUT |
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

Figures from the sign-off run of `signoff/filkor.toml` (benches `function`, `regulation`, `unregulated`
and `dickson`), all on the schematic. No layout is drawn yet, so the rows that name the extracted pump
are held on the schematic. At points without mismatch the regulation and unregulated benches run every
C_LK code and report the worst.

| Row | Limit | tt (1.8 V, 27 C) | slow (ss, 1.62 V, -40 C) | fast (ff, 1.98 V, 125 C) | Status |
|---|---|---|---|---|---|
| Mean output, nominal trim, CODE 2 | 7.00 V +/-2% | 7.004 V | | | met |
| Mean output after trim, every CODE | 7.00 V +/-2% | 7.003 V | 5.90 V | 7.024 V | missed at slow |
| Mean output after trim, 8 mismatch samples, CODE 2 | 7.00 V +/-2% | 6.98 to 7.01 V | 6.69 to 6.73 V | 6.99 to 7.04 V | missed at slow |
| Start-up, EN to within 2% | 10 us | 5.3 us | over 13 us | 4.1 us | missed at slow |
| Ripple, peak to peak | 250 mV | 111 mV | 1282 mV (on the ramp) | 135 mV | missed at slow |
| Supply power in regulation | 3.4 mW | 2.66 mW | | | met |
| Least margin to a device rating | 0 V | 1.46 V | 1.47 V | 1.35 V | met |
| Unregulated output, every CODE | 7.6 V | | 7.51 V (-40 C), 7.66 V (125 C) | | missed at -40 C |
| Least rating margin, unregulated | 0 V | | 1.12 V | | met |
| Advantage over a Dickson pump | 3.0 V | 5.47 V | | | met |

At the slow corner the pump delivers only 7.2 to 7.8 pC per cycle at 7 V, so start-up takes more than
11 us and the regulated mean is taken while OUT is still rising. The model, the calibration logic and the
layout are not built yet. `signoff/pending` lists every open row with its figure.

![Start-up and regulation at the typical corner](doc/startup_ripple.png)


## Running

Two commands, from the repository root. The first runs the whole circuit at the typical corner and prints
its figures, the second runs the tests of the project's own measurements:

```
make run
make test
```

`make signoff` runs the whole sign-off, which is what CI does after the tests.

The project needs these tools on the machine: `signoff` (the sign-off command, which runs the benches at
every corner and judges every row), ngspice 45, the SKY130 PDK under `$PDK_ROOT`, and Python 3 with
NumPy and pytest. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A last line of
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which also
names every row, cell and fault not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| `analog/` | the blocks and the top level, as SPICE subcircuits |
| `benches/` | ngspice decks and the command benches (Python) that the sign-off runs |
| `measure/` | the project's own measurements: raw-file reader, device ratings, output figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` |
| `doc/` | design review, design failures and the datasheet |

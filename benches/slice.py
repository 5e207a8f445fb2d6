"""Slice runs for the Filkor model: switches of the pump between nodes forced to set levels."""

import re

import numpy as np

import pumpbench as bench
from pumpbench import BenchError
from measure import waves

ROOT = bench.ROOT
PUMP = ROOT / "analog" / "filkor_pump.spice"
SLICE_CELLS = ["filkor_pump_stage", "filkor_pump_input", "filkor_pump_inv", "filkor_pump_nand", "filkor_pump_driver",
               "filkor_pump_midres"]

# Fit points, the same at every corner and none of them a condition the model is judged on.
# LEVELS_V is the plate-low level of the measured switch's lower node; OUT sits OUTPUT_ABOVE_V
# higher in the output slice. ON_V is the drop across a switch at turn-on with stiff nodes.
LEVELS_V = [2.0, 5.5, 9.0]
OUTPUT_ABOVE_V = 3.0
ON_V = [0.0, 0.25, 0.7, 1.6]
PERIOD_S = 50e-9
CLOCK_FALL_S = 35e-9
FIRST_STEP_S = 0.35e-6
STEP_S = 0.15e-6
MEASURED_S = 2 * PERIOD_S
RAMP_S = 10e-9
RISE_S = 100e-9
# no comparator here, so the time step may grow between edges
SLICE_MAX_STEP = "5n"
FORCE_OHM = 10

# Node phases as in the pump: PHB nodes take DRIVE1, PHA nodes DRIVE2.
# Even switches (n2 to n3, n4 to n5, n6 to OUT) have their lower node on PHA, odd ones on PHB.
STAGE_PINS = {
    "odd": "PHB PHA DPHA phb0 phb1 dpha0 dpha1",
    "even": "PHA PHB DPHB pha0 pha1 dphb0 dphb1",
}
# the pump's stages whose drawn gate, leak node and well the slice's switches copy
DRAWN_STAGE = {"odd": "3", "even": "4", "output": "out"}

CIRCUIT = """\
Xclkgen VDD 0 CLK EN ABOVE PHA PHB DPHA DPHB DRIVE1 DRIVE2 DRIVE3 DRIVE4 DRIVE5 DRIVE6 STROBE PUMP_ON filkor_clkgen
Cstrobe STROBE 0 100f
Rabove ABOVE 0 1k

* code gates as in the pump
XNA0 PHA CODE0 na0 VDD 0 slice_nand
XNA1 PHA CODE1 na1 VDD 0 slice_nand
XNB0 PHB CODE0 nb0 VDD 0 slice_nand
XNB1 PHB CODE1 nb1 VDD 0 slice_nand
XIA0 na0 pha0 VDD 0 slice_inv
XIA1 na1 pha1 VDD 0 slice_inv
XIB0 nb0 phb0 VDD 0 slice_inv
XIB1 nb1 phb1 VDD 0 slice_inv
XIDA DPHA dphan VDD 0 slice_inv
XIDB DPHB dphbn VDD 0 slice_inv
XNDA0 dphan CODE0 dpha0 VDD 0 slice_nand
XNDA1 dphan CODE1 dpha1 VDD 0 slice_nand
XNDB0 dphbn CODE0 dphb0 VDD 0 slice_nand
XNDB1 dphbn CODE1 dphb1 VDD 0 slice_nand
"""


def library(env):
    """The pump's own switch, input, gate and driver cells, renamed so that they stand beside any
    pump netlist. The switch gains pins for its leak node and well, which take the drawn capacitance."""
    text = PUMP.read_text()
    cells = []
    for name in SLICE_CELLS:
        match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.M | re.S)
        if not match:
            raise BenchError(f"{PUMP.name} lacks {name}")
        cells.append(match.group(0))
    body = "\n\n".join(cells)
    body = re.sub(r"\bfilkor_pump_", "slice_", body)
    body, count = re.subn(r"^(\.subckt slice_stage [^\n]*)", r"\1 d well", body, flags=re.M)
    if count != 1:
        raise BenchError("the pump's stage cell was not found")
    path = env["folder"] / "slice_cells.spice"
    path.write_text("* Filkor pump cells for the slice runs, renamed from the pump's schematic\n" + body + "\n")
    return path


def drawn_loads(netlist_text, stage):
    """Extracted capacitance on a switch's gate, leak node and well, each to the switch's lower node,
    its upper node or VSS. A schematic netlist gives none."""
    gate = "gate_out" if stage == "out" else f"gate{stage}"
    prefix = "xsout" if stage == "out" else f"xs{stage}"
    own = {gate.lower(): "gt", f"{prefix}_d": "d", f"{prefix}_well": "well"}
    lower = "n6" if stage == "out" else f"n{stage}"
    upper = "out" if stage == "out" else f"n{int(stage) + 1}"
    loads = {}
    match = re.search(r"^\.subckt\s+filkor_pump\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("the netlist lacks filkor_pump")
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        ends = [fields[1].lower(), fields[2].lower()]
        for index, end in enumerate(ends):
            if end not in own:
                continue
            other = ends[1 - index]
            target = "lo" if other == lower else "hi" if other == upper else own.get(other, "vss")
            if target in own.values():
                continue
            key = (own[end], target)
            loads[key] = loads.get(key, 0.0) + spice_number(fields[3])
    return loads


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)\w*", text.lower())
    if not match:
        raise BenchError(f"{text} is not a SPICE number")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def steps(vdd):
    """Forced plate-low levels of every slice node at each step, with what each step measures."""
    table = []
    for level in LEVELS_V:
        for on in ON_V:
            rise = vdd - on
            nodes = {"sa": level - rise, "sb": level, "sc": level + rise, "sd": level + 2 * rise,
                     "se": level + 3 * rise}
            out = level + OUTPUT_ABOVE_V
            nodes.update({"o6": out - rise, "o5": out - 2 * rise, "so": out})
            nodes.update({"i1": vdd - on, "i2": vdd - on + rise})
            table.append({"on_v": on, "level_v": level, "nodes": nodes,
                          "levels": {"even": level, "odd": level + rise, "output": out - rise, "input": vdd - on}})
    return table


def switch(name, lower, upper, flavor, loads):
    """One slice switch with its probe on the upper side and the drawn loads of its kind."""
    lines = [f"X{name} {name}_lo {name}_hi {name}_gt {STAGE_PINS[flavor]} 0 {name}_d {name}_well slice_stage",
             f"V{name}_lo {lower} {name}_lo 0",
             f"V{name} {name}_hi {upper} 0"]
    for index, ((pin, target), value) in enumerate(sorted(loads.items())):
        other = {"lo": lower, "hi": upper, "vss": "0"}[target]
        lines.append(f"C{name}_{index} {name}_{pin} {other} {value:.4g}")
    return lines


def forced(node, plate, table):
    """A node forced to its step's plate-low level plus its own plate, through FORCE_OHM."""
    points = []
    for index, step in enumerate(table):
        start = step_start(index)
        value = step["nodes"][node]
        points += [(start, value), (start + STEP_S - RAMP_S if index else start + FIRST_STEP_S - RAMP_S, value)]
    # every level rises from zero, since the run starts from zero with only the supply up
    points[0] = (RISE_S, points[0][1])
    points.insert(0, (0.0, 0.0))
    pwl = " ".join(f"{time:.6g} {value:.5g}" for time, value in points)
    lines = [f"V{node}_level {node}_level 0 PWL({pwl})"]
    if plate:
        lines += [f"X{node}_driver {plate[0]} {node}_plate VDD 0 slice_driver",
                  f"X{node}_mim {node} {node}_plate sky130_fd_pr__cap_mim_m3_1 w=100 l=100",
                  f"B{node} {node}_force 0 V=v({node}_level)+v({node}_plate)"]
    else:
        lines.append(f"B{node} {node}_force 0 V=v({node}_level)")
    lines.append(f"R{node} {node}_force {node} {FORCE_OHM}")
    return lines


def step_start(index):
    return 0.0 if index == 0 else FIRST_STEP_S + (index - 1) * STEP_S


def step_end(index):
    return FIRST_STEP_S + index * STEP_S


def clock_generator(env, netlist_text):
    """The run's clock generator alone, so that a slice reads no other block of the netlist and is
    the same run whatever the rest of the netlist holds."""
    match = re.search(r"^\.subckt\s+filkor_clkgen\b.*?^\.ends\b[^\n]*", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("the netlist lacks filkor_clkgen")
    path = env["folder"] / "slice_clkgen.spice"
    path.write_text("* The run's clock generator, for the slice runs\n" + match.group(0) + "\n")
    return path


def deck(env, code, cells, netlist_text):
    table = steps(env["vdd"])
    loads = {flavor: drawn_loads(netlist_text, stage) for flavor, stage in DRAWN_STAGE.items()}
    phases = {"sa": "DRIVE1", "sb": "DRIVE2", "sc": "DRIVE1", "sd": "DRIVE2", "se": "DRIVE1",
              "o5": "DRIVE1", "o6": "DRIVE2", "so": None, "i1": "DRIVE1", "i2": "DRIVE2"}
    lines = [f".include {cells}", CIRCUIT]
    for node, phase in phases.items():
        lines += forced(node, (phase,) if phase else None, table)
    # measured: sb to sc (even) and sc to sd (odd), each between two others
    lines += switch("ab", "sa", "sb", "odd", loads["odd"])
    lines += switch("bc", "sb", "sc", "even", loads["even"])
    lines += switch("cd", "sc", "sd", "odd", loads["odd"])
    lines += switch("de", "sd", "se", "even", loads["even"])
    lines += switch("o56", "o5", "o6", "odd", loads["odd"])
    # the slice's output node is SO, apart from the fixture's OUT and its load; it carries OUT's 100 pF
    lines += switch("out", "o6", "so", "even", loads["output"])
    lines += ["Cso so 0 100p"]
    lines += [f"Xin vdd_in in_hi PHA PHB DPHB 0 slice_input", "Vin_lo VDD vdd_in 0", "Vin in_hi i1 0"]
    lines += switch("i12", "i1", "i2", "odd", loads["odd"])
    stop = step_end(len(table) - 1)
    saves = [f"i(v{name}{side})" for name in ("bc", "cd", "out", "in") for side in ("", "_lo")]
    saves += ["v(PHA)", "v(PHB)"]
    # Forced nodes far from one another defeat the operating point, so the run starts from zero
    # with the supply already up.
    name = f"slice_code{code}"
    params = bench.DECK_DEFAULTS | {"code": code, "trim": 8, "enable_time": 5e-9}
    text = [f"Filkor {name}", f".include {env['header']}", f".include {clock_generator(env, netlist_text)}",
            f".include {ROOT / 'benches' / 'fixture.spice'}",
            ".param " + " ".join(f"{key}={value}" for key, value in params.items())] + lines
    text += [".save " + " ".join(saves), f".ic v(VDD)={env['vdd']:g} v(vdd_source)={env['vdd']:g}", f".tran {bench.PRINT_STEP} {stop:g} 0 {SLICE_MAX_STEP} uic",
             ".control", "set filetype=binary", "run", f"write {name}.raw", ".endc", ".end"]
    folder = env["folder"] / name
    folder.mkdir(exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    return path, table


def charges(plot, table):
    """Charge per cycle through each measured switch at every step, over its last two cycles."""
    time = plot["time"]
    probes = {"even": "vbc", "odd": "vcd", "output": "vout", "input": "vin"}
    rows = []
    for index, step in enumerate(table):
        stop = step_end(index)
        row = {"on_v": step["on_v"], "levels": step["levels"]}
        for kind, probe in probes.items():
            row[kind] = waves.window_mean(time, bench.current(plot, probe), stop - MEASURED_S, stop) * PERIOD_S
            row[kind + "_lo"] = waves.window_mean(time, bench.current(plot, probe + "_lo"), stop - MEASURED_S,
                                                  stop) * PERIOD_S
        rows.append(row)
    return rows


KINDS = ["even", "odd", "output"]


def groups(rows):
    """Rows by their level step, in the order of LEVELS_V."""
    count = len(ON_V)
    return [rows[index:index + count] for index in range(0, len(rows), count)]


def grid(vdd):
    """Levels and on-drops of the tables, from the steps alone."""
    names = {f"on_v_{index}": on for index, on in enumerate(ON_V)}
    for kind in KINDS:
        for index, group in enumerate(groups(steps(vdd))):
            names[f"level_v_{kind}_{index}"] = float(np.mean([step["levels"][kind] for step in group]))
    return names


def table(rows, code):
    """Charge a cycle into the upper node (hi) and out of the lower node (lo) of each measured
    switch, by level and on-drop, under CODE's names."""
    names = {}
    for index, group in enumerate(groups(rows)):
        for drop, row in enumerate(group):
            for kind in KINDS:
                names[f"charge_{kind}_hi_{code}_{index}_{drop}"] = row[kind]
                names[f"charge_{kind}_lo_{code}_{index}_{drop}"] = row[kind + "_lo"]
    for drop, row in enumerate(groups(rows)[0]):
        names[f"charge_input_hi_{code}_{drop}"] = row["input"]
        names[f"charge_input_lo_{code}_{drop}"] = row["input_lo"]
    return names


def summary(rows, kind):
    return [(float(np.mean([row["levels"][kind] for row in group])), [row[kind] for row in group])
            for group in groups(rows)]


def phase_timing(plot, vdd):
    """Mean time PHA stays above half the supply over the slice run, and mean delay of its rise
    after the bench clock's falling edge (at 35 ns and every period after)."""
    time, phase = plot["time"], bench.voltage(plot, "PHA")
    high = phase > vdd / 2
    rises = time[1:][high[1:] & ~high[:-1]]
    falls = time[1:][~high[1:] & high[:-1]]
    falls = falls[falls > rises[0]] if len(rises) else falls
    count = min(len(rises), len(falls))
    if count < 10:
        raise BenchError("the slice run has fewer than ten PHA pulses")
    delays = (rises[:count] - CLOCK_FALL_S) % PERIOD_S
    return float(np.mean(falls[:count] - rises[:count])), float(np.mean(delays))

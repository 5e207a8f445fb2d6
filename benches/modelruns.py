"""Block runs that set the Filkor model's parameters at one corner, the parameter file and the Icarus driver."""

import concurrent.futures
import pathlib
import re
import subprocess

import numpy as np

import blockstore
import pumpbench as bench
import slice
from pumpbench import BenchError
from measure import waves

ROOT = bench.ROOT
MODEL_SOURCES = [ROOT / "model" / name for name in ("filkor_model.sv", "bench_clock.sv", "tb_model.sv")]
CODES = range(4)
TRIMS = range(16)
TRIM_NOMINAL = 8
STAGES = 6
CLOCK_HZ = 20e6
PERIOD_S = 1 / CLOCK_HZ
REFERENCE_V = 1.2
STROBE_DELAY_S = 10e-9
LOAD_A = 100e-6
LOAD_CAPACITANCE_F = 100e-12
CALIBRATION_SINK_A = 100e-6
REGULATED_LEVEL_V = 7.0
MOST_NGSPICE = 4

# Whole-pump pulse run at the regulated level, a check on the stages' sum and never a fit point:
# EN rises at 10 ns, the bench clock falls at 35 ns and every 50 ns after. The chain starts near
# its unregulated state scaled to 7.0 V and pumps for five cycles, then two cycles are measured.
ENABLE_S = 10e-9
FIRST_FALL_S = 35e-9
SETTLE_CYCLES = 5
MEASURED_CYCLES = 2
STOPPED_CYCLES = 2

# MIMs of the stage capacitors, as drawn in the pump's schematic: node 1, nodes 2 and 3, and one
# of the series pair of nodes 4 to 6 and of OUT
MIM_SIDES_UM = {"first": 173.24, "single": 100, "pair": 141.3}

PULSE_CIRCUIT = """\
Xclkgen VDD 0 CLK EN ABOVE PHA PHB DPHA DPHB DRIVE1 DRIVE2 DRIVE3 DRIVE4 DRIVE5 DRIVE6 STROBE PUMP_ON filkor_clkgen
Xpump VDD 0 PHA PHB DPHA DPHB DRIVE1 DRIVE2 DRIVE3 DRIVE4 DRIVE5 DRIVE6 CODE0 CODE1 OUT_PUMP filkor_pump
Cstrobe STROBE 0 100f
* output held, the probe measures the charge of each pulse
Vprobe OUT_PUMP OUT 0
Rhold OUT hold_source 1
Vhold hold_source 0 {hold_v}
Vabove above_source 0 PWL({above})
Rabove above_source ABOVE 1k
"""


def falling_edge(index):
    return FIRST_FALL_S + index * PERIOD_S


def above_pattern(vdd, settle):
    """ABOVE high across the falling edges of the stopped cycles and after the isolated pulse."""
    stop, resume = settle + MEASURED_CYCLES, settle + MEASURED_CYCLES + STOPPED_CYCLES
    rise, fall, again = (falling_edge(index) - PERIOD_S / 2 for index in (stop, resume, resume + 1))
    points = [(0, 0), (rise, 0), (rise + 1e-9, vdd), (fall, vdd), (fall + 1e-9, 0), (again, 0), (again + 1e-9, vdd)]
    return " ".join(f"{time:.4g} {level:.4g}" for time, level in points)


def pulse_charges(time, probe, settle, isolated=True):
    """Charge of the measured continuous cycles (mean) and of the isolated pulse, each from falling edge to falling edge."""
    measured = [waves.window_mean(time, probe, falling_edge(index), falling_edge(index + 1)) * PERIOD_S
                for index in range(settle - 2, settle + MEASURED_CYCLES)]
    charges = {"continuous_c": float(np.mean(measured[2:])), "earlier_c": float(np.mean(measured[:2]))}
    if isolated:
        index = settle + MEASURED_CYCLES + STOPPED_CYCLES
        charges["first_c"] = waves.window_mean(time, probe, falling_edge(index), falling_edge(index + 1)) * PERIOD_S
    return charges


def pulse_deck(env, code, level=REGULATED_LEVEL_V):
    """The whole extracted pump with the clock generator, OUT held at LEVEL."""
    devices = bench.rated_devices(env, PULSE_CIRCUIT)
    saves = ["i(vprobe)", "v(OUT)"]
    stop_s = falling_edge(SETTLE_CYCLES + MEASURED_CYCLES + STOPPED_CYCLES + 1) + 1e-9
    start = bench.start_near("", bench.UNREGULATED_START, env["vdd"], level)
    del start["OUT"]
    bench.check_start(devices, start)
    circuit = PULSE_CIRCUIT.format(hold_v=level, above=above_pattern(env["vdd"], SETTLE_CYCLES))
    return bench.write_deck(env, f"model_pulse_code{code}_{level * 10:.0f}", env["header"], circuit,
                            {"code": code, "trim": TRIM_NOMINAL, "enable_time": ENABLE_S}, stop_s, saves, start)


OPERATING_POINT = """\
Filkor model operating point
.include {header}
.include {netlist}
.include {cells}
.func bit(value, weight) {{floor(value / weight) - 2 * floor(value / (2 * weight))}}
.param trim=8
VOUT OUT 0 7.0
Vtrim0 TRIM0 0 {{vdd * bit(trim, 1)}}
Vtrim1 TRIM1 0 {{vdd * bit(trim, 2)}}
Vtrim2 TRIM2 0 {{vdd * bit(trim, 4)}}
Vtrim3 TRIM3 0 {{vdd * bit(trim, 8)}}
Xdivider OUT FB TRIM0 TRIM1 TRIM2 TRIM3 0 filkor_divider
Vmid mid_top 0 1.0
Xmid mid_top 0 0 slice_midres
Vfirst first_top 0 dc 0 ac 1
Xfirst first_top 0 sky130_fd_pr__cap_mim_m3_1 w={first} l={first}
Vsingle single_top 0 dc 0 ac 1
Xsingle single_top 0 sky130_fd_pr__cap_mim_m3_1 w={single} l={single}
Vpair pair_top 0 dc 0 ac 1
Xpair pair_top 0 sky130_fd_pr__cap_mim_m3_1 w={pair} l={pair}
.control
op
let divider_resistance_ohm = -v(out) / i(vout)
echo "divider_resistance_ohm = $&divider_resistance_ohm"
let midpoint_resistance_ohm = -1 / i(vmid)
echo "midpoint_resistance_ohm = $&midpoint_resistance_ohm"
{taps}
ac lin 1 1e6 1e6
let first = abs(imag(i(vfirst))) / (2 * pi * 1e6)
let single = abs(imag(i(vsingle))) / (2 * pi * 1e6)
let pair = abs(imag(i(vpair))) / (2 * pi * 1e6)
echo "mim_first_f = $&first"
echo "mim_single_f = $&single"
echo "mim_pair_f = $&pair"
.endc
.end
"""

TAP_LINES = "\n".join(f"alterparam trim = {trim}\nreset\nop\nlet tap = v(fb) / v(out)\necho \"tap_ratio_{trim} = $&tap\""
                      for trim in TRIMS)

# The state the model starts from: the whole circuit with EN low, its bench load on OUT
REST_CIRCUIT = bench.top_instance(bench.TOP_PORTS)


def rest_deck(env):
    names = [f"xfilkor.xpump.n{stage}" for stage in range(1, STAGES + 1)] + ["OUT"]
    lines = [f"Filkor model rest state", f".include {env['header']}", f".include {env['netlist']}",
             f".include {ROOT / 'analog' / 'filkor_top.spice'}", f".include {ROOT / 'benches' / 'fixture.spice'}",
             ".param " + " ".join(f"{key}={value}" for key, value in
                                  (bench.DECK_DEFAULTS | {"code": bench.RESET_CODE, "trim": TRIM_NOMINAL,
                                                          "enable_time": 1}).items()),
             REST_CIRCUIT.rstrip("\n"), ".control", "op"]
    lines += [f'echo "rest_{"out" if name == "OUT" else "n" + name[-1]}_v = $&v({name})"' for name in names]
    lines += [".endc", ".end"]
    return deck_file(env, "model_rest_state", lines)


def offset_deck(env):
    """The comparator's offset bench under the run's header and netlist."""
    body = (ROOT / "benches" / "comparator_offset.sp").read_text().splitlines()
    lines = ["Filkor model comparator offset", f".include {env['header']}", f".include {env['netlist']}"] + body[1:]
    return deck_file(env, "model_comparator_offset", lines)


def deck_file(env, name, lines):
    folder = env["folder"] / name
    folder.mkdir(exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def printed(text, names, source):
    """The `name = number` lines that a run echoed; every name must be there exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{source} printed {name} {len(found)} times")
        try:
            figures[name] = float(found[0])
        except ValueError as error:
            raise BenchError(f"{source} printed {name} = {found[0]}, not a number") from error
        if not np.isfinite(figures[name]):
            raise BenchError(f"{source} printed {name} = {found[0]}")
    return figures


def run_all(env, jobs):
    """Run callables side by side, at most MOST_NGSPICE at once."""
    with concurrent.futures.ThreadPoolExecutor(min(len(jobs), MOST_NGSPICE)) as pool:
        return list(pool.map(lambda job: job(), jobs))


def node_parasitics(netlist_text, cell="filkor_pump"):
    """Extracted capacitance on each stage node n1..n6, leaving out the capacitance to its own phase
    and series midpoint, which moves with the stage capacitor."""
    match = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"the netlist lacks {cell}")
    totals = {f"n{stage}": 0.0 for stage in range(1, STAGES + 1)}
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        ends = [fields[1].lower(), fields[2].lower()]
        for node in totals:
            own = {f"p{node[1:]}", f"m{node[1:]}"}
            if node in ends and not own & set(ends):
                totals[node] += slice.spice_number(fields[3])
    return totals


def node_output(netlist_text):
    match = re.search(r"^\.subckt\s+filkor_pump\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    total = 0.0
    for line in match.group(1).splitlines() if match else []:
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("c") and "out" in (fields[1].lower(), fields[2].lower()):
            total += slice.spice_number(fields[3])
    return total


def block_runs(env, codes=CODES, pulse_codes=()):
    """Every model parameter at the run's corner: slice runs for each code, the divider, midpoint
    resistor and stage MIMs at an operating point, the rest state, the comparator offset and the
    extracted parasitics. PULSE_CODES get a whole-pump pulse run at 7.0 V for the sum check."""
    cells = slice.library(env)
    netlist = pathlib.Path(env["netlist"]).read_text()
    slices = {code: slice.deck(env, code, cells, netlist) for code in codes}
    op_deck = deck_file(env, "model_operating_point", OPERATING_POINT.format(
        header=env["header"], netlist=env["netlist"], cells=cells, taps=TAP_LINES, **MIM_SIDES_UM).splitlines())
    rest, offset = rest_deck(env), offset_deck(env)
    pulses = {code: pulse_deck(env, code) for code in pulse_codes}

    # each run is made once for its inputs, by whichever bench asks first (blockstore)
    def sliced(deck, table):
        plot = bench.simulate(env, deck)
        return {"rows": slice.charges(plot, table), "timing": list(slice.phase_timing(plot, env["vdd"]))}

    def pulsed(deck):
        plot = bench.simulate(env, deck)
        return pulse_charges(plot["time"], bench.current(plot, "vprobe"), SETTLE_CYCLES, isolated=False)

    def logged(deck):
        return bench.run_ngspice(env, deck)

    jobs = [lambda deck=slices[code][0], table=slices[code][1]:
            blockstore.made_once(env, deck, lambda path: sliced(path, table)) for code in codes]
    jobs += [lambda deck=pulses[code]: blockstore.made_once(env, deck, pulsed) for code in pulse_codes]
    jobs += [lambda deck=deck: blockstore.made_once(env, deck, logged) for deck in (op_deck, rest, offset)]
    results = run_all(env, jobs)
    slice_runs = dict(zip(codes, results[:len(codes)]))
    pulses_c = dict(zip(pulse_codes, results[len(codes):len(codes) + len(pulse_codes)]))
    op_text, rest_text, offset_text = results[-3:]

    params = {"supply_v": env["vdd"], "clock_frequency_hz": CLOCK_HZ}
    op = printed(op_text, ["divider_resistance_ohm", "midpoint_resistance_ohm", "mim_first_f", "mim_single_f",
                           "mim_pair_f"] + [f"tap_ratio_{trim}" for trim in TRIMS], "the operating point")
    params["divider_resistance_ohm"] = op["divider_resistance_ohm"]
    params["midpoint_resistance_ohm"] = op["midpoint_resistance_ohm"]
    params.update({f"tap_ratio_{trim}": op[f"tap_ratio_{trim}"] for trim in TRIMS})
    stage_c = [op["mim_first_f"]] + [op["mim_single_f"]] * 2 + [op["mim_pair_f"] / 2] * 3
    parasitics = node_parasitics(netlist)
    bench.log(env, "extracted capacitance on the stage nodes: "
                   + ", ".join(f"{node} {value * 1e15:.0f} fF" for node, value in parasitics.items()))
    for stage in range(1, STAGES + 1):
        params[f"node_capacitance_f_{stage}"] = stage_c[stage - 1]
        params[f"node_parasitic_f_{stage}"] = parasitics[f"n{stage}"]
    params["output_parasitic_f"] = node_output(netlist)
    params["output_capacitor_f"] = op["mim_pair_f"] / 2
    params["load_capacitance_f"] = LOAD_CAPACITANCE_F
    rest_values = printed(rest_text, [f"rest_n{stage}_v" for stage in range(1, STAGES + 1)] + ["rest_out_v"],
                          "the rest state")
    params.update({f"rest_v_{stage}": rest_values[f"rest_n{stage}_v"] for stage in range(1, STAGES + 1)})
    params["rest_out_v"] = rest_values["rest_out_v"]
    params["reference_v"] = REFERENCE_V
    params["comparator_offset_v"] = printed(offset_text, ["offset_mv"], "the comparator offset bench")["offset_mv"] * 1e-3
    params["strobe_delay_s"] = STROBE_DELAY_S
    params["calibration_sink_a"] = CALIBRATION_SINK_A
    params["load_a"] = LOAD_A

    on_times, slice_rows = [], {}
    for code in codes:
        rows = slice_rows[code] = slice_runs[code]["rows"]
        on_times.append(slice_runs[code]["timing"])
        params.update(slice.table(rows, code))
        for kind in ("even", "odd", "output", "input"):
            bench.log(env, f"slice CODE {code} {kind}: " + "; ".join(
                f"{level:.2f} V " + " ".join(f"{charge * 1e12:.2f}" for charge in charges)
                for level, charges in slice.summary(rows, kind)) + " pC at " +
                " ".join(f"{on:g}" for on in slice.ON_V) + " V on-drop")
    # a run of one code carries that code's tables under every code's name
    for code in set(CODES) - set(codes):
        params.update(slice.table(slice_rows[codes[0]], code))
    params.update(slice.grid(env["vdd"]))
    params["on_time_s"] = float(np.mean([on for on, _ in on_times]))
    params["phase_delay_s"] = float(np.mean([delay for _, delay in on_times]))

    for code in pulse_codes:
        bench.log(env, f"whole pump CODE {code} at {REGULATED_LEVEL_V} V: {pulses_c[code]['continuous_c'] * 1e12:.3f} pC "
                       f"a cycle ({pulses_c[code]['earlier_c'] * 1e12:.3f} pC two cycles before)")
    return params, pulses_c


# parameter file
def write_parameters(path, params, title="Filkor model parameters"):
    lines = [f"# {title}"] + [f"{name} {params[name]:.9g}" for name in sorted(params)]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_parameters(path):
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise BenchError(f"{path} line {number} is not a name and a number")
        try:
            value = float(fields[1])
        except ValueError as error:
            raise BenchError(f"{path} line {number}: {fields[1]} is not a number") from error
        if fields[0] in params:
            raise BenchError(f"{path} line {number} sets {fields[0]} again")
        params[fields[0]] = value
    return params


# Icarus
def compile_sources(binary, sources):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def compile_model(folder):
    return compile_sources(folder / "tb_model.vvp", MODEL_SOURCES)


def run_vvp(binary, params_path, plusargs):
    """The output of one run of a testbench around the model, which must end without an error."""
    command = ["vvp", "-n", str(binary), f"+filkor_params={params_path}"] + plusargs
    with bench.core_slot():
        result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    # Icarus can report a fatal error and still exit 0
    if result.returncode != 0 or re.search(r"FATAL|ERROR", text):
        raise BenchError(f"the model run {' '.join(plusargs)} failed: {text.strip()}")
    return text


def run_model(binary, params_path, code, mode, figures, **plusargs):
    """One model run; MODE is unregulated, regulated or hold. Returns the printed FIGURES."""
    arguments = [f"+code={code}", f"+{mode}"] + [f"+{name}={value:.9g}" for name, value in plusargs.items()]
    text = run_vvp(binary, params_path, arguments)
    return printed(text, figures, f"the model run {' '.join(arguments)}")


def code_order(values):
    """Codes from the largest value to the smallest."""
    return sorted(values, key=lambda code: -values[code])


def orders_agree(first, second, share=0.02):
    """True if the two orders differ only in codes whose FIRST values lie within SHARE of each other.

    Every pair of codes that the two orders rank the other way round must be that close in both."""
    rank_first = code_order(first)
    rank_second = code_order(second)
    for a in first:
        for b in first:
            if rank_first.index(a) < rank_first.index(b) and rank_second.index(a) > rank_second.index(b):
                near_first = abs(first[a] - first[b]) <= share * max(abs(first[a]), abs(first[b]))
                near_second = abs(second[a] - second[b]) <= share * max(abs(second[a]), abs(second[b]))
                if not (near_first and near_second):
                    return False
    return True

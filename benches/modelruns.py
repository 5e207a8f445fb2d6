"""Block runs that set the Filkor model's parameters at one corner, the parameter file and the Icarus driver."""

import concurrent.futures
import re
import subprocess

import numpy as np

import pumpbench as bench
from pumpbench import BenchError
from measure import waves

ROOT = bench.ROOT
MODEL_SOURCES = [ROOT / "model" / name for name in ("filkor_model.sv", "bench_clock.sv", "tb_model.sv")]
CODES = range(4)
TRIM_NOMINAL = 8
STAGES = 6
CLOCK_HZ = 20e6
PERIOD_S = 1 / CLOCK_HZ
REFERENCE_V = 1.2
STROBE_DELAY_S = 10e-9
LOAD_A = 100e-6
LOAD_CAPACITANCE_F = 100e-12
CALIBRATION_SINK_A = 100e-6
# OUT held at the regulated level and near each corner's unregulated output. The charge per cycle
# falls faster above 7.5 V than below it, so a line through 6.5 and 7.5 V put the model's unregulated
# output 0.2 to 4 V above the transistors'. The upper levels are the transistors' unregulated outputs
# from earlier runs, rounded.
REGULATED_LEVEL_V = 7.0
UNREGULATED_LEVEL_V = {"tt": 10.2, "slow": 8.8, "fast": 11.2}
MOST_NGSPICE = 4

# Pulse runs: EN rises at 10 ns, the bench clock falls at 35 ns and every 50 ns after. The chain
# starts near its unregulated state scaled to the held level and pumps for its settling cycles, then
# two cycles are measured. At the regulated level two cycles are then gated off by ABOVE, and one
# isolated pulse follows. Near the unregulated level the chain takes longer to settle: after five
# cycles its charge still rose by 5% in two cycles there, against 1% at 7.0 V.
ENABLE_S = 10e-9
FIRST_FALL_S = 35e-9
SETTLE_CYCLES = 5
UPPER_SETTLE_CYCLES = 9
MEASURED_CYCLES = 2
STOPPED_CYCLES = 2

# MIM of one 20 pF stage capacitor, as drawn in the pump's schematic
STAGE_MIM = "w=100 l=100"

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


def settle_cycles(level):
    return SETTLE_CYCLES if level == REGULATED_LEVEL_V else UPPER_SETTLE_CYCLES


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


def pulse_decks(env, codes, levels):
    devices = bench.rated_devices(env, PULSE_CIRCUIT)
    # the chain and phases, for the start of the transistors' free-running runs
    saves = ["i(vprobe)", "v(OUT)"] + [f"v(xpump.P{k})" for k in range(1, STAGES + 1)]
    saves += [f"v(xpump.{node})" for node in bench.UNREGULATED_START]
    decks = {}
    for code in codes:
        for level in levels:
            settle = settle_cycles(level)
            cycles = settle + MEASURED_CYCLES + (STOPPED_CYCLES + 1 if level == REGULATED_LEVEL_V else 0)
            stop_s = falling_edge(cycles) + 1e-9
            start = bench.start_near("", bench.UNREGULATED_START, env["vdd"], level)
            del start["OUT"]
            bench.check_start(devices, start)
            circuit = PULSE_CIRCUIT.format(hold_v=level, above=above_pattern(env["vdd"], settle))
            name = f"model_pulse_code{code}_{level * 10:.0f}"
            decks[code, level] = bench.write_deck(env, name, env["header"], circuit,
                                                  {"code": code, "trim": TRIM_NOMINAL, "enable_time": ENABLE_S},
                                                  stop_s, saves, start)
    return decks


def operating_point_deck(env):
    """Divider at OUT = 7.0 V and nominal TRIM, and one stage MIM at 1 MHz."""
    lines = ["Filkor model operating point",
             f".include {env['header']}",
             f".include {env['netlist']}",
             "VOUT OUT 0 7.0",
             "Vtrim0 TRIM0 0 0", "Vtrim1 TRIM1 0 0", "Vtrim2 TRIM2 0 0", "Vtrim3 TRIM3 0 {vdd}",
             "Xdivider OUT FB TRIM0 TRIM1 TRIM2 TRIM3 0 filkor_divider",
             "Vmim mim_top 0 dc 0 ac 1",
             f"Xmim mim_top 0 sky130_fd_pr__cap_mim_m3_1 {STAGE_MIM}",
             ".control",
             "op",
             "let divider_ratio = v(fb) / v(out)",
             "let divider_resistance_ohm = -v(out) / i(vout)",
             "echo \"divider_ratio = $&divider_ratio\"",
             "echo \"divider_resistance_ohm = $&divider_resistance_ohm\"",
             "ac lin 1 1e6 1e6",
             "let stage_capacitance_f = abs(imag(i(vmim))) / (2 * pi * 1e6)",
             "echo \"stage_capacitance_f = $&stage_capacitance_f\"",
             ".endc", ".end"]
    return deck_file(env, "model_operating_point", lines)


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
                totals[node] += spice_number(fields[3])
    return totals


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)\w*", text.lower())
    if not match:
        raise BenchError(f"{text} is not a SPICE number")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def hold_levels(env):
    """The two levels at which OUT is held in the pulse runs at the run's corner."""
    if env["corner"] not in UNREGULATED_LEVEL_V:
        raise BenchError(f"no upper hold level is set for the corner {env['corner']}")
    return REGULATED_LEVEL_V, UNREGULATED_LEVEL_V[env["corner"]]


def fit_code(low, high, levels, vdd, stage_f):
    """Effective step and series loss of one code from its continuous charge at two held levels."""
    (low_v, high_v), low_c, high_c = levels, low["continuous_c"], high["continuous_c"]
    if not (low_c > high_c > 0):
        raise BenchError(f"the pulse charge must fall from {low_v} V to {high_v} V and stay positive: "
                         f"{low_c * 1e12:.3f} and {high_c * 1e12:.3f} pC")
    total_ohm = (high_v - low_v) / (CLOCK_HZ * (low_c - high_c))
    open_v = low_v + low_c * CLOCK_HZ * total_ohm
    # stops come only in regulation, so the isolated pulse is taken at the lower level
    return {"effective_step_v": (open_v - vdd) / STAGES,
            "effective_series_loss_ohm": total_ohm - STAGES / (CLOCK_HZ * stage_f),
            "first_pulse_ratio": low["first_c"] / low["continuous_c"]}


def block_runs(env, codes=CODES):
    """Every model parameter at the run's corner: pulse runs for each code at two held levels, the
    divider and stage MIM at an operating point, the comparator offset, and the extracted parasitics."""
    levels = hold_levels(env)
    decks = pulse_decks(env, codes, levels)
    keys = list(decks)
    op_deck, offset = operating_point_deck(env), offset_deck(env)
    jobs = [lambda deck=decks[key]: bench.simulate(env, deck) for key in keys]
    jobs += [lambda: bench.run_ngspice(env, op_deck), lambda: bench.run_ngspice(env, offset)]
    results = run_all(env, jobs)
    plots, op_text, offset_text = results[:len(keys)], results[-2], results[-1]

    params = {"supply_v": env["vdd"], "clock_frequency_hz": CLOCK_HZ, "stage_count": STAGES}
    params.update(printed(op_text, ["stage_capacitance_f", "divider_ratio", "divider_resistance_ohm"],
                          "the operating point"))
    netlist = bench.pathlib.Path(env["netlist"]).read_text()
    parasitics = node_parasitics(netlist)
    # node 1 carries 60 pF and its own driver, so the stage figure comes from nodes 2 to 6
    params["stage_parasitic_f"] = float(np.mean([parasitics[f"n{stage}"] for stage in range(2, STAGES + 1)]))
    bench.log(env, "extracted capacitance on the stage nodes: "
                   + ", ".join(f"{node} {value * 1e15:.0f} fF" for node, value in parasitics.items()))
    if params["stage_parasitic_f"] <= 0:
        bench.log(env, "the pump netlist has no capacitors on n2..n6, so Cp is 0 (schematic netlist)")
    out_parasitic = node_output(netlist)
    params["output_capacitance_f"] = LOAD_CAPACITANCE_F + out_parasitic
    params["reference_v"] = REFERENCE_V
    params["comparator_offset_v"] = printed(offset_text, ["offset_mv"], "the comparator offset bench")["offset_mv"] * 1e-3
    params["strobe_delay_s"] = STROBE_DELAY_S
    params["calibration_sink_a"] = CALIBRATION_SINK_A
    params["load_a"] = LOAD_A

    charges = {}
    for key, plot in zip(keys, plots):
        code, level = key
        charges[key] = pulse_charges(plot["time"], bench.current(plot, "vprobe"), settle_cycles(level),
                                     level == REGULATED_LEVEL_V)
        run = charges[key]
        text = (f"CODE {code} at {level} V: {run['continuous_c'] * 1e12:.3f} pC a cycle "
                f"({run['earlier_c'] * 1e12:.3f} pC two cycles before)")
        if level == REGULATED_LEVEL_V:
            text += f", isolated pulse {run['first_c'] * 1e12:.3f} pC"
        else:
            run["chain"] = bench.chain_fractions(plot, "", bench.UNREGULATED_START, env["vdd"])
        bench.log(env, text)
    stage_f = params["stage_capacitance_f"] + params["stage_parasitic_f"]
    for code in codes:
        fit = fit_code(charges[code, levels[0]], charges[code, levels[1]], levels, env["vdd"], stage_f)
        for name, value in fit.items():
            params[f"{name}_{code}"] = value
    return params, charges, levels


def node_output(netlist_text):
    match = re.search(r"^\.subckt\s+filkor_pump\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    total = 0.0
    for line in match.group(1).splitlines() if match else []:
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("c") and "out" in (fields[1].lower(), fields[2].lower()):
            total += spice_number(fields[3])
    return total


def charge_at(charges, code, level_v, levels):
    """The transistors' continuous charge per cycle at LEVEL_V, on the line through the two held levels."""
    low, high = charges[code, levels[0]]["continuous_c"], charges[code, levels[1]]["continuous_c"]
    return low + (high - low) * (level_v - levels[0]) / (levels[1] - levels[0])


# parameter file
PARAMETER_ORDER = ["supply_v", "clock_frequency_hz", "stage_count", "stage_capacitance_f", "stage_parasitic_f",
                   "output_capacitance_f", "divider_ratio", "divider_resistance_ohm", "reference_v",
                   "comparator_offset_v", "strobe_delay_s", "calibration_sink_a", "load_a"]
PER_CODE = ["effective_step_v", "effective_series_loss_ohm", "first_pulse_ratio"]


def parameter_names():
    return PARAMETER_ORDER + [f"{name}_{code}" for name in PER_CODE for code in CODES]


def write_parameters(path, params, title="Filkor model parameters"):
    missing = [name for name in parameter_names() if name not in params]
    if missing:
        raise BenchError("the model parameters lack " + ", ".join(missing))
    lines = [f"# {title}"] + [f"{name} {params[name]:.9g}" for name in parameter_names()]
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
            params[fields[0]] = float(fields[1])
        except ValueError as error:
            raise BenchError(f"{path} line {number}: {fields[1]} is not a number") from error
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
    command = ["vvp", "-n", str(binary), f"+model_params={params_path}"] + plusargs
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

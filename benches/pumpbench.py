"""Shared pieces of the Filkor command benches: decks, starting states and ngspice runs."""

import concurrent.futures
import contextlib
import fcntl
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import rawfile, ratings, waves  # noqa: E402

TARGET_V = 7.0
BAND_V = 0.02 * TARGET_V
WINDOW_S = 1e-6
ENABLE_S = 0.5e-6
PRODUCTION_TEMP = 27
PRODUCTION_VDD = 1.8
# C_LK code before calibration, the best at slow -40 C in the bank sweep
RESET_CODE = 0
# 2 ns moved the regulated mean by 0.7 mV and the ripple by 0.7 mV against 1 ns, for 15% less CPU
PRINT_STEP = "2n"
# Steps of up to 2 ns let the StrongARM resolve the wrong way by up to 12 mV at FB in a quiet cycle
# at fast, which put 294 mV of ripple on OUT against 172 mV. Steps are held to 1 ns for 11% more CPU.
MAX_STEP = "1n"

# Regulated chain with the clock stopped (every P low), from a run from zero at tt, CODE 3:
# node = VDD + fraction x (OUT - VDD). Node 1 sits below VDD because P1 has just fallen.
REGULATED_START = {"n1": -0.164, "n2": 0.162, "n3": 0.180, "n4": 0.508, "n5": 0.529, "n6": 0.831,
                   "m4": 0.070, "m5": 0.080, "m6": 0.227}
# Chain pumping every cycle, at the end of a whole cycle (every P low), from runs from zero at tt and
# slow 125 C with the clock never gated, CODE 3, which agreed within 0.011. The unregulated bench
# starts from it once and then from the chain of its own last run.
UNREGULATED_START = {"n1": -0.068, "n2": 0.162, "n3": 0.273, "n4": 0.505, "n5": 0.622, "n6": 0.829,
                     "m4": 0.122, "m5": 0.181, "m6": 0.279}
# EN rises once at 0.5 us and stays high unless a bench moves disable_time and reenable_time
DECK_DEFAULTS = {"enable_time": ENABLE_S, "disable_time": 1, "reenable_time": 2}
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"


class BenchError(Exception):
    pass


def environment():
    try:
        env = {key: os.environ["SIGNOFF_" + key.upper()] for key in ("header", "netlist", "dir", "corner", "vdd", "temp")}
    except KeyError as error:
        raise BenchError(f"not started by signoff: {error} is unset") from error
    env["folder"] = pathlib.Path(env["dir"])
    env["vdd"] = float(env["vdd"])
    env["temp"] = float(env["temp"])
    header_text = pathlib.Path(env["header"]).read_text()
    env["mismatch"] = bool(re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", header_text, re.M | re.I))
    return env


def production_header(env):
    """The run's header moved to 27 C and 1.8 V, keeping process, seed and mismatch."""
    text = pathlib.Path(env["header"]).read_text()
    text, temps = re.subn(r"^\.temp\s+\S+", f".temp {PRODUCTION_TEMP}", text, flags=re.M | re.I)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={PRODUCTION_VDD}", text, flags=re.M | re.I)
    if temps != 1 or supplies != 1:
        raise BenchError("the header does not set .temp and .param vdd exactly once")
    path = env["folder"] / "production_header.spice"
    path.write_text(text)
    return path


def top_instance(ports):
    return "Xfilkor " + " ".join(ports) + " filkor_top\n"


TOP_PORTS = ["VDD", "0", "CLK", "EN", "REF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "CODE0", "CODE1", "OUT", "PUMP_ON",
             "CAL_LOAD", "ABOVE"]


def rated_devices(env, circuit):
    texts = [pathlib.Path(env["netlist"]).read_text(), (ROOT / "analog" / "filkor_top.spice").read_text(), circuit]
    return ratings.devices(texts)


def start_near(prefix, table, vdd, out):
    """.ic values of OUT and the pump's chain for a run that starts near its final state."""
    start = {"OUT": out}
    start.update({f"{prefix}xpump.{node}": vdd + fraction * (out - vdd) for node, fraction in table.items()})
    return start


def chain_fractions(plot, prefix, table, vdd):
    """The start table's fractions as they stand in a run, at its last whole-cycle end (every P low, P1 last)."""
    time = plot["time"]
    phases = [voltage(plot, f"{prefix}xpump.P{k}") for k in range(1, 7)]
    low = np.all([phase < 0.1 * vdd for phase in phases], axis=0)
    ends = np.flatnonzero(low[1:] & ~low[:-1] & (phases[0][:-1] > phases[1][:-1])) + 1
    if not len(ends) or time[ends[-1]] < time[-1] / 2:
        raise BenchError("the run ends no whole pump cycle in its second half")
    out = voltage(plot, "OUT")[ends[-1]]
    return {node: (voltage(plot, prefix + "xpump." + node)[ends[-1]] - vdd) / (out - vdd) for node in table}


def check_start(devices, start):
    """Every .ic node must be a node of the circuit, or the run would start from zero unseen."""
    known = set(ratings.nodes(devices)) | {"out"}
    missing = sorted(node for node in start if node.lower() not in known)
    if missing:
        raise BenchError(f"the start table names nodes the circuit lacks: {', '.join(missing)}")


class Hold:
    """Ends a run early once NODE has held in a band: the mean over the trailing WIDTH_S lies
    within TARGET +/- TOLERANCE at each of COUNT pauses STEP_S apart. The first pause is at FIRST_S.
    The pauses are simulated times, so the run is the same on any machine.
    """

    def __init__(self, node, target, tolerance, width_s, first_s, step_s=0.25e-6, count=3):
        self.node, self.target, self.tolerance = node, target, tolerance
        self.width_s, self.first_s, self.step_s, self.count = width_s, first_s, step_s, count

    def control(self, tran, stop_s):
        """Control lines that run TRAN in steps and stop it once held."""
        low, high = self.target - self.tolerance, self.target + self.tolerance
        check = [f"  let from = next - {self.width_s:g}",
                 f"  meas tran trailing avg v({self.node}) from=$&from to=$&next",
                 f"  if trailing > {low:g} and trailing < {high:g}",
                 "    let inband = inband + 1",
                 "  else",
                 "    let inband = 0",
                 "  end"]
        return paused(tran, stop_s, self.first_s, self.step_s, "inband", self.count, check, "hold: held at")


def paused(tran, stop_s, first_s, step_s, counter, count, check, message):
    """Control lines that run TRAN in pauses STEP_S apart from FIRST_S, run CHECK at each pause,
    and end the run once COUNTER has reached COUNT, echoing MESSAGE and the time."""
    return ([f"let next = {first_s:g}", f"let {counter} = 0", f"stop when time > {first_s:g}", tran,
             f"while next < {stop_s:g}"]
            + check
            + [f"  if {counter} >= {count}",
               f'    echo "{message} $&next"',
               "    break",
               "  end",
               "  delete all",
               f"  let next = next + {step_s:g}",
               "  stop when time > $&next",
               "  resume",
               "end"])


class Dips:
    """Ends a run once its dips are over: no NODE has gone below LEVEL in any of the last COUNT
    windows, each STEP_S long and ending at a pause. Pauses are STEP_S apart from FIRST_S on, so
    the shortest run is FIRST_S + (COUNT - 1) STEP_S. Simulated times, as for Hold.
    """

    def __init__(self, nodes, level, first_s, step_s=0.1e-6, count=3):
        if not nodes:
            raise BenchError("no node to watch for dips")
        self.nodes, self.level = list(nodes), level
        self.first_s, self.step_s, self.count = first_s, step_s, count

    def control(self, tran, stop_s):
        """Control lines that run TRAN in steps and stop it once the dips are over."""
        check = [f"  let from = next - {self.step_s:g}", "  let dipped = 0"]
        for index, node in enumerate(self.nodes):
            check += [f"  meas tran low{index} min v({node}) from=$&from to=$&next",
                      f"  if low{index} < {self.level:g}",
                      "    let dipped = 1",
                      "  end"]
        check += ["  if dipped > 0",
                  "    let clear = 0",
                  "  else",
                  "    let clear = clear + 1",
                  "  end"]
        return paused(tran, stop_s, self.first_s, self.step_s, "clear", self.count, check, "dips: over at")


def write_deck(env, name, header, circuit, params, stop_s, saves, start=None, hold=None):
    """Write a deck that runs one transient and writes every saved vector to NAME.raw.

    With a Hold the run pauses at set times and ends once its node has held in the band.
    """
    lines = [f"Filkor {name}",
             f".include {header}",
             f".include {env['netlist']}",
             f".include {ROOT / 'analog' / 'filkor_top.spice'}",
             f".include {ROOT / 'benches' / 'fixture.spice'}",
             ".param " + " ".join(f"{key}={value}" for key, value in (DECK_DEFAULTS | params).items()),
             circuit.rstrip("\n")]
    for index in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[index:index + 8]))
    if start:
        nodes = sorted(start)
        for index in range(0, len(nodes), 6):
            lines.append(".ic " + " ".join(f"v({node})={start[node]:.4f}" for node in nodes[index:index + 6]))
    lines += [f".tran {PRINT_STEP} {stop_s:g} 0 {MAX_STEP}", ".control", "set filetype=binary"]
    if hold:
        lines += hold.control(f"tran {PRINT_STEP} {stop_s:g} 0 {MAX_STEP}", stop_s)
    else:
        lines.append("run")
    lines += [f"write {name}.raw", ".endc", ".end"]
    folder = env["folder"] / name
    folder.mkdir(exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# Sign-off runs up to one point a core side by side, and each bench runs several simulations at
# once, so the simulations of every bench share slots through lock files here, one for each core
# the process may use. Simulations side by side slow one another (a slice run took 29 s of CPU
# alone and 38 s eight at a time on eight cores), but CI is held to its wall time.
SLOTS = ROOT / "build" / "core_slots"
SLOT_POLL_S = 0.2


def slot_count():
    return len(os.sched_getaffinity(0))


@contextlib.contextmanager
def core_slot(slots=SLOTS):
    """Hold one of slot_count() slots while a simulation runs."""
    count = slot_count()
    pathlib.Path(slots).mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(pathlib.Path(slots) / f"slot{index}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                handle.close()
            return
        time.sleep(SLOT_POLL_S)


def run_ngspice(env, deck):
    """Run ngspice on one deck in its own folder; returns its log, or raises if the run failed."""
    folder = deck.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as handle, core_slot():
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log(env, f"CPU time of {deck.stem}: {usage.ru_utime + usage.ru_stime:.1f} s")
    text = log_path.read_text(errors="replace")
    failed = process.returncode != 0 or re.search(r"^\s*error", text, re.M | re.I)
    # a Hold's own pauses are the only interruptions allowed
    pauses = len(re.findall(r"condition met: stop", text, re.I))
    if failed or len(re.findall(r"simulation interrupted", text, re.I)) != pauses:
        raise BenchError(f"ngspice failed on {deck.name}; see {log_path}")
    return text


def simulate(env, deck):
    """Run ngspice on one deck in the run folder and return the transient plot."""
    run_ngspice(env, deck)
    raw = deck.with_suffix(".raw")
    plot = rawfile.last_plot(raw)
    raw.unlink()
    return plot


def simulate_all(env, decks):
    """The transient plots of several decks, run side by side on the cores this process may use."""
    if not decks:
        return []
    with concurrent.futures.ThreadPoolExecutor(min(len(decks), len(os.sched_getaffinity(0)))) as pool:
        return list(pool.map(lambda deck: simulate(env, deck), decks))


def current(plot, source):
    for key in (f"i({source})", f"{source}#branch"):
        if key in plot:
            return plot[key]
    raise BenchError(f"the run lacks the current of {source}")


def voltage(plot, node):
    key = f"v({node.lower()})"
    if key not in plot:
        raise BenchError(f"the run lacks {key}")
    return plot[key]


def cpu_seconds():
    """CPU time of every ngspice run this bench has finished so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def log(env, text):
    with open(env["folder"] / "bench.log", "a") as handle:
        handle.write(text.rstrip("\n") + "\n")


def run(main, name):
    """Exit with main's status; a failed run or measurement prints why and exits 1."""
    try:
        sys.exit(main())
    except (BenchError, waves.MeasureError, ratings.NetlistError, rawfile.RawFileError, KeyError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Shared pieces of the Filkor command benches: decks, ngspice runs and figures of one run."""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import rawfile, ratings, waves  # noqa: E402

TARGET_V = 7.0
BAND_V = 0.02 * TARGET_V
WINDOW_S = 1e-6
ENABLE_S = 0.5e-6
PRODUCTION_TEMP = 27
PRODUCTION_VDD = 1.8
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


TOP_PORTS = ["VDD", "0", "CLK", "EN", "REF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "CODE0", "CODE1", "OUT", "PUMP_ON"]


def rated_devices(env, circuit):
    texts = [pathlib.Path(env["netlist"]).read_text(), (ROOT / "analog" / "filkor_top.spice").read_text(), circuit]
    return ratings.devices(texts)


def write_deck(env, name, header, circuit, params, stop_s, saves):
    """Write a deck that runs one transient and writes every saved vector to NAME.raw."""
    lines = [f"Filkor {name}",
             f".include {header}",
             f".include {env['netlist']}",
             f".include {ROOT / 'analog' / 'filkor_top.spice'}",
             f".include {ROOT / 'benches' / 'fixture.spice'}",
             ".param " + " ".join(f"{key}={value}" for key, value in (DECK_DEFAULTS | params).items()),
             circuit.rstrip("\n")]
    for index in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[index:index + 8]))
    lines += [f".tran 1n {stop_s:g}",
              ".control", "set filetype=binary", "run", f"write {name}.raw", ".endc", ".end"]
    folder = env["folder"] / name
    folder.mkdir(exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_ngspice(env, deck):
    """Run ngspice on one deck in its own folder; returns its log, or raises if the run failed."""
    folder = deck.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.M | re.I) or "simulation interrupted" in text.lower():
        raise BenchError(f"ngspice failed on {deck.name}; see {log}")
    return text


def simulate(env, deck):
    """Run ngspice on one deck in the run folder and return the transient plot."""
    run_ngspice(env, deck)
    raw = deck.with_suffix(".raw")
    plot = rawfile.last_plot(raw)
    raw.unlink()
    return plot


def simulate_all(env, decks):
    """The transient plots of several decks, each run on one thread of its own at the same time."""
    if not decks:
        return []
    with concurrent.futures.ThreadPoolExecutor(len(decks)) as pool:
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


def regulation_figures(plot, devices, settle_window_s):
    """Mean, ripple, start-up, supply power and rating margin of one regulated run."""
    time = plot["time"]
    out = voltage(plot, "OUT")
    stop = float(time[-1])
    start = stop - settle_window_s
    startup = waves.settling_time(time, out, ENABLE_S, TARGET_V, BAND_V, WINDOW_S)
    margin, worst, _ = ratings.margin(devices, plot)
    return {
        "vout_mean_v": waves.window_mean(time, out, start, stop),
        "ripple_mv": 1e3 * waves.window_peak_to_peak(time, out, start, stop),
        "startup_us": None if startup is None else 1e6 * startup,
        "supply_power_mw": 1e3 * waves.supply_power(time, voltage(plot, "VDD"), current(plot, "vsupply"), start, stop),
        "rating_margin_v": margin,
        "worst": worst,
    }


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

#!/usr/bin/env python3
"""Filkor regulation bench: production trim at 27 C and 1.8 V, then the corner with that code."""

import re
import resource
import sys

import pumpbench as bench
from pumpbench import BenchError
from measure import waves

TRIM_NOMINAL = 8
TRIM_CODES = range(16)
CODE_NOMINAL = 2
CODES = range(4)
TRIM_RUN_S = 7e-6
TRIM_WINDOW_S = 1.5e-6
CORNER_RUN_S = 13e-6
CORNER_WINDOW_S = 4e-6

CIRCUIT = bench.top_instance(bench.TOP_PORTS)


def trim_run(env, header, name, trim):
    """Mean output at the production point with one trim code, over the end of the run."""
    params = {"code": CODE_NOMINAL, "trim": trim}
    deck = bench.write_deck(env, name, header, CIRCUIT, params, TRIM_RUN_S, ["v(OUT)"])
    plot = bench.simulate(env, deck)
    mean = waves.window_mean(plot["time"], bench.voltage(plot, "OUT"), TRIM_RUN_S - TRIM_WINDOW_S, TRIM_RUN_S)
    bench.log(env, f"trim search {name}: TRIM {trim:2d} mean {mean:.4f} V")
    return mean


def divider_taps(env):
    """FB over OUT for every TRIM code, from the divider alone at 27 C and 1.8 V without mismatch."""
    text = bench.production_header(env).read_text()
    text = re.sub(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)1", r"\g<1>0", text, flags=re.M | re.I)
    header = env["folder"] / "nominal_header.spice"
    header.write_text(text)
    lines = ["Filkor divider taps", f".include {header}", f".include {env['netlist']}",
             ".func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}",
             ".param trim=8", "Vout OUT 0 7"]
    lines += [f"Vtrim{k} TRIM{k} 0 {{vdd * bit(trim, {2 ** k})}}" for k in range(4)]
    lines += ["Xdivider OUT FB TRIM0 TRIM1 TRIM2 TRIM3 0 filkor_divider", ".control"]
    for code in TRIM_CODES:
        lines += [f"alterparam trim={code}", "reset", "op", "let tap = v(fb) / v(out)", f'echo "tap {code} $&tap"']
    lines += [".endc", ".end"]
    deck = env["folder"] / "divider_taps.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = bench.run_ngspice(env, deck)
    taps = {int(code): float(value) for code, value in re.findall(r"^tap (\d+) (\S+)$", log, re.M)}
    if sorted(taps) != list(TRIM_CODES):
        raise BenchError("the divider tap sweep did not report every TRIM code")
    return taps


def production_trim(env, devices):
    """Production trim at 27 C and 1.8 V with the corner's process and the sample's mismatch.

    OUT scales as 1/tap, so one run at the nominal code predicts every code. The predicted best code
    is run, and then a neighbour of the best code so far whenever its prediction is closer to 7.00 V.
    At a corner that is the production point, each run is a corner run of CODE 2 and is kept.
    """
    taps = divider_taps(env)
    header = bench.production_header(env)
    production = env["temp"] == bench.PRODUCTION_TEMP and env["vdd"] == bench.PRODUCTION_VDD
    untrimmed = trim_run(env, header, "trim_nominal", TRIM_NOMINAL)
    measured = {TRIM_NOMINAL: untrimmed}
    corner = {}

    def error(value):
        return abs(value - bench.TARGET_V)

    def predict(code, base):
        return measured[base] * taps[base] / taps[code]

    def measure(code):
        if production:
            corner[code] = corner_run(env, devices, code, CODE_NOMINAL)
            measured[code] = corner[code]["vout_mean_v"]
            bench.log(env, f"trim search: TRIM {code:2d} mean {measured[code]:.4f} V (corner run)")
        else:
            measured[code] = trim_run(env, header, f"trim_{code}", code)

    guess = min(TRIM_CODES, key=lambda code: error(predict(code, TRIM_NOMINAL)))
    if guess not in measured:
        measure(guess)
    for _ in TRIM_CODES:
        best = min(measured, key=lambda code: error(measured[code]))
        closer = [code for code in (best - 1, best + 1)
                  if code in TRIM_CODES and code not in measured and error(predict(code, best)) < error(measured[best])]
        if not closer:
            break
        measure(min(closer, key=lambda code: error(predict(code, best))))
    else:
        raise BenchError("the trim search did not close on a code")

    neighbours = ", ".join(f"TRIM {code} {measured[code] if code in measured else predict(code, best):.4f} V"
                           f"{'' if code in measured else ' predicted'}"
                           for code in (best - 1, best + 1) if code in TRIM_CODES)
    bench.log(env, f"production trim: TRIM {best} gives {measured[best]:.4f} V; neighbours {neighbours}")
    return best, untrimmed, corner.get(best)


def corner_deck(env, devices, trim, code):
    params = {"code": code, "trim": trim}
    saves = ["v(OUT)", "v(VDD)", "i(vsupply)"] + [f"v({node})" for node in bench.ratings.nodes(devices)]
    return bench.write_deck(env, f"corner_code{code}", env["header"], CIRCUIT, params, CORNER_RUN_S,
                            sorted(set(saves)))


def corner_figures(env, devices, plot, trim, code):
    figures = bench.regulation_figures(plot, devices, CORNER_WINDOW_S)
    worst = figures.pop("worst")
    bench.log(env, f"corner {env['corner']} CODE {code} TRIM {trim}: " +
              ", ".join(f"{key} {value}" for key, value in figures.items()) +
              f"; least margin at {worst['device']} {worst['pair']} {worst['peak_v']:.3f} V "
              f"against {worst['rating_v']} V at {worst['time_s'] * 1e6:.3f} us")
    return figures


def corner_run(env, devices, trim, code):
    plot = bench.simulate(env, corner_deck(env, devices, trim, code))
    return corner_figures(env, devices, plot, trim, code)


def main():
    env = bench.environment()
    devices = bench.rated_devices(env, CIRCUIT)
    trim, untrimmed, reused = production_trim(env, devices)
    codes = [CODE_NOMINAL] if env["mismatch"] else list(CODES)
    # the codes still to run go side by side, one ngspice thread each
    pending = [code for code in codes if not (code == CODE_NOMINAL and reused)]
    plots = bench.simulate_all(env, [corner_deck(env, devices, trim, code) for code in pending])
    done = {code: corner_figures(env, devices, plot, trim, code) for code, plot in zip(pending, plots)}
    runs = [done.get(code, reused) for code in codes]

    worst = {
        "vout_mean_v": max((run["vout_mean_v"] for run in runs), key=lambda v: abs(v - bench.TARGET_V)),
        "ripple_mv": max(run["ripple_mv"] for run in runs),
        "supply_power_mw": max(run["supply_power_mw"] for run in runs),
        "rating_margin_v": min(run["rating_margin_v"] for run in runs),
    }
    startups = [run["startup_us"] for run in runs]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.log(env, f"CPU time of this point: {cpu.ru_utime + cpu.ru_stime:.1f} s in ngspice")
    print(f"trim_code = {trim}")
    print(f"untrimmed_error_pct = {100 * (untrimmed - bench.TARGET_V) / bench.TARGET_V:.4f}")
    for key, value in worst.items():
        print(f"{key} = {value:.6g}")
    if None in startups:
        # no figure: the row then fails as unmeasured rather than passing on a made-up number
        bench.log(env, "start-up: the output never stayed within 2% of 7.00 V in at least one run")
        print("startup_us not printed: the output never stayed within 2% of 7.00 V", file=sys.stderr)
        return 0
    print(f"startup_us = {max(startups):.4g}")
    return 0


if __name__ == "__main__":
    bench.run(main, "regulation")

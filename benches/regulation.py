#!/usr/bin/env python3
"""Filkor regulation bench: production trim at 27 C and 1.8 V, then the corner with that code."""

import sys

import pumpbench as bench
from pumpbench import BenchError
from measure import waves

TRIM_NOMINAL = 8
TRIM_CODES = range(16)
CODE_NOMINAL = 2
CODES = range(4)
TRIM_STEP_PCT = 0.5          # design step of the trim, for the first guess only
SETTLE_S = 6e-6              # start-up allowance before the first trim window
DWELL_S = 2.5e-6             # each trim code in the search run
MEAN_WINDOW_S = 1.5e-6       # mean taken at the end of each dwell
CORNER_RUN_S = 16e-6
CORNER_WINDOW_S = 5e-6

CIRCUIT = bench.top_instance(bench.TOP_PORTS)


def trim_run(env, header, name, codes):
    """One run at the production point stepping through up to three trim codes; returns {code: mean}."""
    codes = list(codes) + [codes[-1]] * (3 - len(codes))
    second = SETTLE_S + DWELL_S
    third = second + DWELL_S
    stop = third + DWELL_S
    params = {"code": CODE_NOMINAL, "enable_time": bench.ENABLE_S,
              "trim_first": codes[0], "trim_second": codes[1], "trim_third": codes[2],
              "second_time": second, "third_time": third}
    deck = bench.write_deck(env, name, header, CIRCUIT, params, stop, ["v(OUT)"])
    plot = bench.simulate(env, deck)
    time, out = plot["time"], bench.voltage(plot, "OUT")
    means = {}
    for code, end in zip(codes, (second, third, stop)):
        means.setdefault(code, waves.window_mean(time, out, end - MEAN_WINDOW_S, end))
    for code, mean in means.items():
        bench.log(env, f"trim search {name}: TRIM {code:2d} mean {mean:.4f} V")
    return means


def production_trim(env):
    """Search TRIM at 27 C and 1.8 V; returns the code and the untrimmed mean."""
    header = bench.production_header(env)
    means = trim_run(env, header, "trim_nominal", [TRIM_NOMINAL])
    untrimmed = means[TRIM_NOMINAL]
    step = bench.TARGET_V * TRIM_STEP_PCT / 100
    guess = min(max(TRIM_NOMINAL + round((bench.TARGET_V - untrimmed) / step), 1), 14)
    means.update(trim_run(env, header, "trim_guess", [guess - 1, guess, guess + 1]))

    # walk until the best code has both neighbours measured (or sits at the end of the range)
    for attempt in range(4):
        best = min(means, key=lambda code: abs(means[code] - bench.TARGET_V))
        missing = [code for code in (best - 1, best + 1) if code in TRIM_CODES and code not in means]
        if not missing:
            break
        means.update(trim_run(env, header, f"trim_walk{attempt}", missing))
    else:
        raise BenchError("the trim search did not close on a code")

    neighbours = ", ".join(f"TRIM {code} {means[code]:.4f} V" for code in (best - 1, best + 1) if code in means)
    bench.log(env, f"production trim: TRIM {best} gives {means[best]:.4f} V; neighbours {neighbours}")
    return best, untrimmed


def corner_run(env, devices, trim, code):
    params = {"code": code, "enable_time": bench.ENABLE_S, "trim_first": trim, "trim_second": trim,
              "trim_third": trim, "second_time": 1, "third_time": 2}
    saves = ["v(OUT)", "v(VDD)", "i(vsupply)"] + [f"v({node})" for node in bench.ratings.nodes(devices)]
    deck = bench.write_deck(env, f"corner_code{code}", env["header"], CIRCUIT, params, CORNER_RUN_S,
                            sorted(set(saves)))
    figures = bench.regulation_figures(bench.simulate(env, deck), devices, CORNER_WINDOW_S)
    worst = figures.pop("worst")
    bench.log(env, f"corner {env['corner']} CODE {code} TRIM {trim}: " +
              ", ".join(f"{key} {value}" for key, value in figures.items()) +
              f"; least margin at {worst['device']} {worst['pair']} {worst['peak_v']:.3f} V "
              f"against {worst['rating_v']} V at {worst['time_s'] * 1e6:.3f} us")
    return figures


def main():
    env = bench.environment()
    devices = bench.rated_devices(env, CIRCUIT)
    trim, untrimmed = production_trim(env)
    codes = [CODE_NOMINAL] if env["mismatch"] else list(CODES)
    runs = [corner_run(env, devices, trim, code) for code in codes]

    worst = {
        "vout_mean_v": max((run["vout_mean_v"] for run in runs), key=lambda v: abs(v - bench.TARGET_V)),
        "ripple_mv": max(run["ripple_mv"] for run in runs),
        "supply_power_mw": max(run["supply_power_mw"] for run in runs),
        "rating_margin_v": min(run["rating_margin_v"] for run in runs),
    }
    startups = [run["startup_us"] for run in runs]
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
    try:
        sys.exit(main())
    except (BenchError, waves.MeasureError, bench.ratings.NetlistError, bench.rawfile.RawFileError, KeyError) as error:
        print(f"regulation bench failed: {error}", file=sys.stderr)
        sys.exit(1)

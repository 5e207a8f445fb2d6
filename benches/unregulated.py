#!/usr/bin/env python3
"""Filkor unregulated bench: clock generator, pump and divider with the clock gate held open."""

import pumpbench as bench
from pumpbench import BenchError
from measure import waves

CODES = range(4)
TRIM_NOMINAL = 8
# near the slow corner's output, between its two temperatures
FIRST_GUESS_V = 8.6
# EN rises before the first falling CLK edge at 35 ns. OUT droops under the load until that
# cycle pumps, so it starts higher by that much; a deficit here is refilled through the whole
# chain, which takes microseconds.
ENABLE_S = 10e-9
DROOP_V = 104e-6 * 35e-9 / 122e-12
SETTLE_S = 0.6e-6
WINDOW_S = 1.0e-6
DRIFT_LIMIT = 10e-3 / 1e-6
ROUNDS = 3

CIRCUIT = """\
Xclkgen VDD 0 CLK EN ABOVE PHA PHB DPHA DPHB DRIVE1 DRIVE2 DRIVE3 DRIVE4 DRIVE5 DRIVE6 STROBE PUMP_ON filkor_clkgen
Xpump VDD 0 PHA PHB DPHA DPHB DRIVE1 DRIVE2 DRIVE3 DRIVE4 DRIVE5 DRIVE6 CODE0 CODE1 OUT filkor_pump
Xdivider OUT FB TRIM0 TRIM1 TRIM2 TRIM3 0 filkor_divider
* gate held open, comparator left out
Rabove ABOVE 0 1k
Cstrobe STROBE 0 100f
"""


def final_level(time, out, settle_s=SETTLE_S, window_s=WINDOW_S):
    """Where OUT is heading, from three equal parts of the window taken as one exponential."""
    edges = [settle_s + part * window_s / 3 for part in range(4)]
    first, second, third = (waves.window_mean(time, out, a, b) for a, b in zip(edges, edges[1:]))
    step, last = second - first, third - second
    if step * last > 0 and abs(last) < abs(step):
        ratio = min(last / step, 0.9)
        return third + last * ratio / (1 - ratio)
    return third + last


def rounds(env, devices, codes, guesses, tables, settle_s=SETTLE_S, window_s=WINDOW_S, load_a=100e-6):
    """Runs that start near the expected output, again from a better guess while OUT still drifts.

    Each run starts from the chain of the run before it, scaled to the new guess, so the start
    follows the pump as it is. A LOAD_A above the fixture's 100 uA adds a second sink.
    """
    circuit, name = CIRCUIT, "unregulated"
    if load_a > 100e-6:
        circuit += f"Bextra OUT 0 I = {load_a - 100e-6:g} * tanh(max(v(OUT), 0) / 50m)\n"
        name = f"unregulated_{load_a * 1e6:.0f}ua"
    run_s = settle_s + window_s
    saves = sorted(set(["v(OUT)"] + [f"v({node})" for node in bench.ratings.nodes(devices)]))
    results, pending = {}, list(codes)
    for attempt in range(ROUNDS):
        decks = []
        for code in pending:
            start = bench.start_near("", tables[code], env["vdd"], guesses[code])
            start["OUT"] += DROOP_V * load_a / 100e-6
            bench.check_start(devices, start)
            params = {"code": code, "trim": TRIM_NOMINAL, "enable_time": ENABLE_S}
            decks.append(bench.write_deck(env, f"{name}_code{code}_{attempt}", env["header"], circuit, params,
                                          run_s, saves, start))
        for code, plot in zip(pending, bench.simulate_all(env, decks)):
            time, out = plot["time"], bench.voltage(plot, "OUT")
            mean = waves.window_mean(time, out, settle_s, run_s)
            drift = waves.drift(time, out, settle_s, run_s)
            margin, worst, rows = bench.ratings.margin(devices, plot)
            over = sorted((row for row in rows if row["margin_v"] < 0), key=lambda row: row["margin_v"])
            guesses[code] = final_level(time, out, settle_s, window_s)
            tables[code] = bench.chain_fractions(plot, "", tables[code], env["vdd"])
            bench.log(env, f"CODE {code} from {out[0]:.3f} V: mean {mean:.4f} V over {settle_s * 1e6:g} to "
                           f"{run_s * 1e6:g} us, drift {drift * 1e-3:.2f} mV/us, heading for {guesses[code]:.3f} V, "
                           f"least margin {margin:.3f} V at {worst['device']} {worst['pair']}")
            for row in over[:5]:
                bench.log(env, f"  over its rating: {row['device']} {row['pair']}, {row['peak_v']:.3f} V of {row['rating_v']} V")
            results[code] = {"vout_v": mean, "drift": drift, "rating_margin_v": margin, "over": len(over)}
        pending = [code for code in pending if abs(results[code]["drift"]) > DRIFT_LIMIT]
        if not pending:
            break
    return results


def main():
    env = bench.environment()
    devices = bench.rated_devices(env, CIRCUIT)

    # the reset code first, then the others from where it settled
    guesses = {bench.RESET_CODE: FIRST_GUESS_V}
    tables = {bench.RESET_CODE: dict(bench.UNREGULATED_START)}
    results = rounds(env, devices, [bench.RESET_CODE], guesses, tables)
    others = [code for code in CODES if code != bench.RESET_CODE]
    results.update(rounds(env, devices, others, {code: guesses[bench.RESET_CODE] for code in others},
                          {code: dict(tables[bench.RESET_CODE]) for code in others}))

    for code in CODES:
        print(f"drift_code{code}_mv_per_us = {results[code]['drift'] * 1e-3:.3f}")
    bench.log(env, f"CPU time of this point: {bench.cpu_seconds():.1f} s in ngspice")
    drifting = [code for code in CODES if abs(results[code]["drift"]) > DRIFT_LIMIT]
    if drifting:
        raise BenchError(f"OUT still drifts by more than {DRIFT_LIMIT * 1e-3:g} mV/us over the window at CODE "
                         + ", ".join(f"{code} ({results[code]['drift'] * 1e-3:.1f} mV/us)" for code in drifting))

    # judged: the reset code and the code with the highest output
    highest = max(CODES, key=lambda code: results[code]["vout_v"])
    judged = sorted({bench.RESET_CODE, highest})
    bench.log(env, f"judged CODE {', '.join(str(code) for code in judged)}")
    print(f"vout_v = {min(results[code]['vout_v'] for code in judged):.6g}")
    print(f"rating_margin_v = {min(results[code]['rating_margin_v'] for code in CODES):.6g}")
    print(f"pairs_over_rating = {max(results[code]['over'] for code in CODES)}")
    return 0


if __name__ == "__main__":
    bench.run(main, "unregulated")

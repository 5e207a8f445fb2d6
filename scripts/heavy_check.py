#!/usr/bin/env python3
"""The 200 uA transistor runs of model_agreement, warm-started from a level guessed from the
transistors' own charge a cycle as the sign-off does at slow 125 C, against a run from the rest
state, at one corner. Run outside CI by make heavy-check."""

import concurrent.futures
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_agreement  # noqa: E402
import pumpbench as bench  # noqa: E402
import unregulated  # noqa: E402
from measure import waves  # noqa: E402

LOAD_A = model_agreement.HEAVY_LOAD_A
# From the rest state the chain settles within some 10 us; the last 2 us give the mean and drift.
COLD_RUN_S = 30e-6
TAIL_S = 2e-6


def cold(env, devices):
    """OUT from the rest state with EN high from 10 ns, the clock gate held open, 200 uA on OUT."""
    circuit = unregulated.CIRCUIT + f"Bextra OUT 0 I = {LOAD_A - 100e-6:g} * tanh(max(v(OUT), 0) / 50m)\n"
    deck = bench.write_deck(env, "cold_200ua", env["header"], circuit,
                            {"code": bench.RESET_CODE, "trim": unregulated.TRIM_NOMINAL,
                             "enable_time": unregulated.ENABLE_S}, COLD_RUN_S, ["v(OUT)"])
    plot = bench.simulate(env, deck)
    time, out = plot["time"], bench.voltage(plot, "OUT")
    return (waves.window_mean(time, out, COLD_RUN_S - TAIL_S / 2, COLD_RUN_S),
            waves.drift(time, out, COLD_RUN_S - TAIL_S, COLD_RUN_S))


def warm(env, devices):
    """The sign-off's own warm start at the reset code (model_agreement.heavy_start), then rounds
    until OUT stops drifting."""
    code = bench.RESET_CODE
    _, guesses, tables = model_agreement.heavy_start(env)
    result = unregulated.rounds(env, devices, [code], guesses, tables, load_a=LOAD_A)[code]
    return result["vout_v"], result["drift"]


def main():
    env = bench.environment()
    devices = bench.rated_devices(env, unregulated.CIRCUIT)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        cold_run, warm_run = pool.submit(cold, env, devices), pool.submit(warm, env, devices)
        (cold_v, cold_drift), (warm_v, warm_drift) = cold_run.result(), warm_run.result()
    bench.log(env, f"200 uA, CODE {bench.RESET_CODE}: warm start {warm_v:.4f} V (drift {warm_drift * 1e-3:.2f} mV/us), "
                   f"from the rest state {cold_v:.4f} V over the last {TAIL_S / 2 * 1e6:g} us of "
                   f"{COLD_RUN_S * 1e6:g} us (drift {cold_drift * 1e-3:.2f} mV/us)")
    print(f"warm_200ua_v = {warm_v:.6g}")
    print(f"cold_200ua_v = {cold_v:.6g}")
    print(f"cold_drift_mv_per_us = {cold_drift * 1e-3:.4g}")
    print(f"warm_less_cold_mv = {(warm_v - cold_v) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    bench.run(main, "heavy check")

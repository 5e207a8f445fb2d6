#!/usr/bin/env python3
"""Filkor charge per enabled cycle into OUT held at 7.0 V against C_LK, at CODE 0 with the
always-on segment of every transfer switch resized."""

import os
import pathlib

import numpy as np

import bank_netlist
import modelruns
import pumpbench as bench
from pumpbench import BenchError

FIRST_FF = 40
STEP_FF = 20
LAST_FF = 600
# The charge has passed its peak once this many points follow the highest and the last of them
# lies FALLEN_SHARE under it, so that a flat top of a few points does not end the sweep.
FALLING_POINTS = 3
FALLEN_SHARE = 0.01
CODE = 0
TRIM_NOMINAL = 8
HOLD_V = modelruns.REGULATED_LEVEL_V
# Started from the unregulated chain scaled to 7.0 V, the charge at 400 fF and tt fell by 0.35 pC
# from cycle 5 to cycle 16, and by under 0.01 pC over the two cycles after that.
SETTLE_CYCLES = 16
# The last two cycles must agree with the two before within this share of the sweep's peak. A
# share of each point's own charge would fail the points where the pump barely moves charge.
SETTLED_SHARE = 0.005

# ABOVE held low, so every cycle is enabled
CIRCUIT = modelruns.PULSE_CIRCUIT.format(hold_v=HOLD_V, above="0 0 1 0")


def point_deck(env, netlist_text, capacitance_ff):
    """Deck of one point, with its own copy of the netlist."""
    units = capacitance_ff // bank_netlist.UNIT_FF
    try:
        text, segments = bank_netlist.resize(netlist_text, units)
    except bank_netlist.NetlistError as error:
        raise BenchError(f"C_LK {capacitance_ff} fF: {error}") from error
    name = f"bank_sweep_clk{capacitance_ff}"
    folder = env["folder"] / name
    folder.mkdir(exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    drawn = sorted({units for _, units in segments})
    bench.log(env, f"C_LK {capacitance_ff} fF: {len(segments)} segments rewritten from {'/'.join(map(str, drawn))} "
                   f"to {units} units ({', '.join(segment for segment, _ in segments)})")

    point = env | {"netlist": str(netlist)}
    start = bench.start_near("", bench.UNREGULATED_START, env["vdd"], HOLD_V)
    del start["OUT"]
    bench.check_start(bench.rated_devices(point, CIRCUIT), start)
    stop_s = modelruns.falling_edge(SETTLE_CYCLES + modelruns.MEASURED_CYCLES) + 1e-9
    params = {"code": CODE, "trim": TRIM_NOMINAL, "enable_time": modelruns.ENABLE_S}
    return bench.write_deck(point, name, env["header"], CIRCUIT, params, stop_s, ["i(vprobe)"], start), len(segments)


def past_peak(charges):
    """Number of leading points up to the one that ends the sweep, or None while the peak is open."""
    for count in range(1, len(charges) + 1):
        peak = max(charges[:count])
        if count - 1 - int(np.argmax(charges[:count])) >= FALLING_POINTS \
                and charges[count - 1] < (1 - FALLEN_SHARE) * peak:
            return count
    return None


def main():
    env = bench.environment()
    netlist_text = pathlib.Path(env["netlist"]).read_text()
    bench.log(env, f"pump netlist: {bank_netlist.form(netlist_text)}")
    points = list(range(FIRST_FF, LAST_FF + 1, STEP_FF))
    batch = len(os.sched_getaffinity(0))

    # Points run a batch at a time, one for each core, until the peak is passed. The points past
    # the one that ends the sweep are dropped, so the result does not depend on the core count.
    capacitances, results = [], []
    while past_peak([result["continuous_c"] for result in results]) is None and len(capacitances) < len(points):
        chosen = points[len(capacitances):len(capacitances) + batch]
        decks = []
        for capacitance in chosen:
            deck, segments = point_deck(env, netlist_text, capacitance)
            decks.append(deck)
        for capacitance, plot in zip(chosen, bench.simulate_all(env, decks)):
            result = modelruns.pulse_charges(plot["time"], bench.current(plot, "vprobe"), SETTLE_CYCLES, isolated=False)
            bench.log(env, f"C_LK {capacitance} fF: {result['continuous_c'] * 1e12:.4f} pC a cycle "
                           f"({result['earlier_c'] * 1e12:.4f} pC two cycles before)")
            capacitances.append(capacitance)
            results.append(result)
    bench.log(env, f"CPU time of the ngspice runs: {bench.cpu_seconds():.1f} s")

    charges = [result["continuous_c"] for result in results]
    end = past_peak(charges)
    if end is None:
        raise BenchError(f"the charge had not fallen past its peak by {LAST_FF} fF")
    capacitances, results, charges = capacitances[:end], results[:end], charges[:end]
    best = int(np.argmax(charges))
    if best == 0:
        raise BenchError(f"the charge is highest at the sweep's first point, {FIRST_FF} fF")
    if charges[best] <= 0:
        raise BenchError("no C_LK of the sweep moves charge into OUT")
    # A point whose chain still runs down after the settling cycles is printed apart, as falling:
    # under about 80 fF at slow and -40 C the gate drop no longer holds the chain.
    unsettled = {capacitance for capacitance, result in zip(capacitances, results)
                 if abs(result["continuous_c"] - result["earlier_c"]) > SETTLED_SHARE * charges[best]}
    if capacitances[best] in unsettled:
        raise BenchError(f"the optimum, {capacitances[best]} fF, had not settled after {SETTLE_CYCLES} cycles")
    if unsettled:
        bench.log(env, f"not settled after {SETTLE_CYCLES} cycles: {', '.join(f'{c} fF' for c in sorted(unsettled))}")

    print(f"segments_rewritten = {segments}")
    for capacitance, charge in zip(capacitances, charges):
        kind = "falling" if capacitance in unsettled else "charge"
        print(f"{kind}_pc_clk{capacitance} = {charge * 1e12:.6g}")
    print(f"falling_points = {len(unsettled)}")
    print(f"best_clk_ff = {capacitances[best]}")
    print(f"best_charge_pc = {charges[best] * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    bench.run(main, "bank_sweep")

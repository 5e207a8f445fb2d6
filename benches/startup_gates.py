#!/usr/bin/env python3
"""Filkor transfer-switch gates and leak nodes from EN through start-up, every C_LK code."""

import re

import numpy as np

import pumpbench as bench
from pumpbench import BenchError

CODES = range(4)
TRIM_NOMINAL = 8
ENABLE_S = 0.2e-6
# The deepest dips come within 0.4 us of the first enabled cycle.
RUN_S = 1.0e-6

CIRCUIT = bench.top_instance(bench.TOP_PORTS)
# Schematic and extracted names: xpump.xsin.gt or xpump.xsin_gt, xpump.xs3.d1 or xpump.xs3_d1
GATE = re.compile(r"xfilkor\.xpump\.(gate\w+|xsin[._]gt)")
LEAK = re.compile(r"xfilkor\.xpump\.[^.]+[._]d\d?")


def main():
    env = bench.environment()
    devices = bench.rated_devices(env, CIRCUIT)
    nodes = bench.ratings.nodes(devices)
    gates = [node for node in nodes if GATE.fullmatch(node)]
    leaks = [node for node in nodes if LEAK.fullmatch(node)]
    if len(gates) != 7 or len(leaks) != 19:
        raise BenchError(f"expected 7 gates and 19 leak nodes in the pump, found {len(gates)} and {len(leaks)}")
    saves = [f"v({node})" for node in gates + leaks]
    decks = [bench.write_deck(env, f"startup_gates_code{code}", env["header"], CIRCUIT,
                              {"code": code, "trim": TRIM_NOMINAL, "enable_time": ENABLE_S}, RUN_S, saves)
             for code in CODES]

    # the four codes run side by side, one ngspice thread each
    worst_gate, worst_leak = [], []
    for code, plot in zip(CODES, bench.simulate_all(env, decks)):
        after = plot["time"] >= ENABLE_S

        def lowest(group):
            levels = {node: float(np.min(bench.voltage(plot, node)[after])) for node in group}
            node = min(levels, key=levels.get)
            return levels[node], node

        gate, gate_node = lowest(gates)
        leak, leak_node = lowest(leaks)
        bench.log(env, f"CODE {code}: least gate {gate:.3f} V at {gate_node}, least leak node {leak:.3f} V at {leak_node}")
        worst_gate.append(gate)
        worst_leak.append(leak)
    print(f"gt_min_v = {min(worst_gate):.6g}")
    print(f"d_min_v = {min(worst_leak):.6g}")
    return 0


if __name__ == "__main__":
    bench.run(main, "start-up gates")

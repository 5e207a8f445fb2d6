#!/usr/bin/env python3
"""Filkor transfer-switch gates and leak nodes from EN through start-up, every C_LK code, with the
charge that the MOS junctions conduct forward meanwhile."""

import re

import numpy as np

import pumpbench as bench
from pumpbench import BenchError
from measure import junctions, waves

CODES = range(4)
TRIM_NOMINAL = 8
ENABLE_S = 0.2e-6

# A dip is a gate or leak node below -0.3 V, the review rows' limit; steady pumping keeps them above
# about -0.12 V. The run pauses every 0.1 us and ends once no node has dipped for 0.3 us, six clock
# cycles, at 1 us at the earliest; a run still dipping at 6 us fails. Ending at -0.2 V instead added
# under 0.002 pC at fast and ran a microsecond longer at slow.
DIP_LEVEL_V = -0.3
DIPS = dict(level=DIP_LEVEL_V, first_s=0.8e-6, step_s=0.1e-6, count=3)
STOP_S = 6e-6
# junctions are listed in the log from 1 nA on; the totals take every one
LISTED_A = 1e-9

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
    rows = junctions.junctions(devices)
    saves = [f"v({node})" for node in gates + leaks] + [row["vector"] for row in rows]
    dips = bench.Dips(gates + leaks, **DIPS)
    decks = [bench.write_deck(env, f"startup_gates_code{code}", env["header"], CIRCUIT,
                              {"code": code, "trim": TRIM_NOMINAL, "enable_time": ENABLE_S}, STOP_S, saves,
                              hold=dips)
             for code in CODES]
    transistors = sum(device["kind"] == "mos" for device in devices)
    bench.log(env, f"{len(rows)} drain and source junctions of {transistors} MOS watched")

    # the four codes run side by side, one ngspice thread each
    worst_gate, worst_leak, totals, most, highest, ends = [], [], [], [], [], []
    for code, plot in zip(CODES, bench.simulate_all(env, decks)):
        time = plot["time"]
        after = time >= ENABLE_S

        def lowest(group):
            levels = {node: float(np.min(bench.voltage(plot, node)[after])) for node in group}
            node = min(levels, key=levels.get)
            return levels[node], node

        gate, gate_node = lowest(gates)
        leak, leak_node = lowest(leaks)
        bench.log(env, f"CODE {code}: least gate {gate:.3f} V at {gate_node}, least leak node {leak:.3f} V at {leak_node}")
        worst_gate.append(gate)
        worst_leak.append(leak)

        # end of the last dip
        watched = np.min([bench.voltage(plot, node) for node in gates + leaks], axis=0)
        over = waves.dip_end(time, watched, DIP_LEVEL_V, ENABLE_S)
        if over is None or time[-1] >= STOP_S - DIPS["step_s"] / 2:
            raise BenchError(f"CODE {code}: gate or leak nodes still below {DIP_LEVEL_V} V at {time[-1] * 1e6:.2f} us")
        bench.log(env, f"CODE {code}: last dip over at {over * 1e6:.3f} us, {(over - ENABLE_S) * 1e6:.3f} us after EN; "
                       f"run ends at {time[-1] * 1e6:.3f} us")
        ends.append(over - ENABLE_S)

        # Forward junction charge from EN to the end of the run. At fast, steady pumping adds about
        # 0.008 pC a microsecond once the dips are over.
        results = junctions.measure(plot, rows, ENABLE_S, time[-1])
        total, worst_charge, worst_peak = junctions.summary(results)
        for row in sorted(results, key=lambda row: -row["charge_c"]):
            if row["peak_a"] >= LISTED_A:
                bench.log(env, f"CODE {code}:   {row['device']} {row['terminal']} ({row['kind']}, {row['node']}): "
                               f"{row['charge_c'] * 1e15:.3f} fC, peak {row['peak_a'] * 1e6:.3f} uA "
                               f"at {row['peak_time_s'] * 1e6:.3f} us")
        bench.log(env, f"CODE {code}: junction charge {total * 1e12:.4f} pC; most {worst_charge['charge_c'] * 1e12:.4f} pC "
                       f"at {worst_charge['device']} {worst_charge['terminal']}; highest peak "
                       f"{worst_peak['peak_a'] * 1e6:.2f} uA at {worst_peak['device']} {worst_peak['terminal']}")
        totals.append(total)
        most.append(worst_charge["charge_c"])
        highest.append(worst_peak["peak_a"])

    bench.log(env, f"CPU time of the four runs: {bench.cpu_seconds():.1f} s")
    print(f"gt_min_v = {min(worst_gate):.6g}")
    print(f"d_min_v = {min(worst_leak):.6g}")
    print(f"junction_charge_pc = {max(totals) * 1e12:.6g}")
    print(f"junction_most_pc = {max(most) * 1e12:.6g}")
    print(f"junction_peak_ua = {max(highest) * 1e6:.6g}")
    print(f"dips_over_us = {max(ends) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    bench.run(main, "start-up gates")

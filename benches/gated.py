#!/usr/bin/env python3
"""Filkor gated pump: one cycle on and three off against continuous pumping, OUT held at 7.0 V."""

import re

import numpy as np

import pumpbench as bench
from pumpbench import BenchError
from measure import waves

CODES = range(4)
# The chain starts near its level at 7.0 V and EN rises at 0.1 us. Continuous pumping until the
# pattern starts, one cycle in four after it.
ENABLE_S = 0.1e-6
PATTERN_START_S = 1.8e-6
PERIOD_S = 50e-9
RUN_S = 4.6e-6
CONTINUOUS_WINDOW = (0.8e-6, 1.8e-6)
ISOLATED_WINDOW = (2.0e-6, 4.4e-6)

CIRCUIT = f"""\
Xclkgen VDD 0 CLK EN ABOVE PHA PHB DPHA DPHB DRIVE1 DRIVE2 DRIVE3 DRIVE4 DRIVE5 DRIVE6 STROBE PUMP_ON filkor_clkgen
Xpump VDD 0 PHA PHB DPHA DPHB DRIVE1 DRIVE2 DRIVE3 DRIVE4 DRIVE5 DRIVE6 CODE0 CODE1 OUT_PUMP filkor_pump
Cstrobe STROBE 0 100f
* output held at 7.0 V, the probe measures the charge of each pulse
Vprobe OUT_PUMP OUT 0
Rhold OUT hold_source 1
Vhold hold_source 0 7.0
* ABOVE low until the pattern starts, then low for one falling CLK edge in four
Vabove above_source 0 PULSE(0 {{vdd}} {PATTERN_START_S:g} 1n 1n 148n 200n)
Rabove above_source ABOVE 1k
"""


def main():
    env = bench.environment()
    devices = bench.rated_devices(env, CIRCUIT)
    leak_nodes = [node for node in bench.ratings.nodes(devices) if re.fullmatch(r"xpump\.[^.]+[._]d\d?", node)]
    if not leak_nodes:
        raise BenchError("no leak-switch node D found in the pump")
    saves = ["i(vprobe)"] + [f"v({node})" for node in leak_nodes]
    start = bench.start_near("", bench.UNREGULATED_START, env["vdd"], 7.0)
    del start["OUT"]
    bench.check_start(devices, start)
    decks = []
    for code in CODES:
        decks.append(bench.write_deck(env, f"gated_code{code}", env["header"], CIRCUIT,
                                      {"code": code, "trim": 8, "enable_time": ENABLE_S}, RUN_S, saves, start))

    # the four codes run side by side, one ngspice thread each
    least, ratios = [], []
    for code, plot in zip(CODES, bench.simulate_all(env, decks)):
        time, charge = plot["time"], bench.current(plot, "vprobe")
        start, stop = CONTINUOUS_WINDOW
        continuous = waves.window_mean(time, charge, start, stop) * PERIOD_S
        start, stop = ISOLATED_WINDOW
        isolated = waves.window_mean(time, charge, start, stop) * 4 * PERIOD_S
        after = time >= PATTERN_START_S
        lowest = min(float(np.min(bench.voltage(plot, node)[after])) for node in leak_nodes)
        ratio = isolated / continuous
        bench.log(env, f"CODE {code}: continuous {continuous * 1e12:.2f} pC a cycle, isolated pulse "
                       f"{isolated * 1e12:.2f} pC, ratio {ratio:.3f}, least V(D) {lowest:.3f} V over {len(leak_nodes)} nodes")
        least.append(lowest)
        ratios.append(ratio)
    print(f"d_min_v = {min(least):.6g}")
    print(f"pulse_ratio_min = {min(ratios):.6g}")
    print(f"pulse_ratio_max = {max(ratios):.6g}")
    return 0


if __name__ == "__main__":
    bench.run(main, "gated")

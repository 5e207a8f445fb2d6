#!/usr/bin/env python3
"""Filkor unregulated bench: clock generator, pump and divider with the clock gate held open."""


import pumpbench as bench
from measure import waves

CODES = range(4)
TRIM_NOMINAL = 8
RUN_S = 20e-6
WINDOW_S = 2e-6

CIRCUIT = """\
Xclkgen VDD 0 CLK EN ABOVE PHA PHB DPHA DPHB P1 P2 P3 P4 P5 P6 STROBE PUMP_ON filkor_clkgen
Xpump VDD 0 PHA PHB DPHA DPHB P1 P2 P3 P4 P5 P6 CODE0 CODE1 OUT filkor_pump
Xdivider OUT FB TRIM0 TRIM1 TRIM2 TRIM3 0 filkor_divider
* gate held open, comparator left out
Rabove ABOVE 0 1k
Cstrobe STROBE 0 100f
"""


def main():
    env = bench.environment()
    devices = bench.rated_devices(env, CIRCUIT)
    saves = sorted(set(["v(OUT)"] + [f"v({node})" for node in bench.ratings.nodes(devices)]))
    decks = []
    for code in CODES:
        params = {"code": code, "trim": TRIM_NOMINAL}
        decks.append(bench.write_deck(env, f"unregulated_code{code}", env["header"], CIRCUIT, params, RUN_S, saves))

    # the four codes run side by side, one ngspice thread each
    outputs, margins = [], []
    for code, plot in zip(CODES, bench.simulate_all(env, decks)):
        time, out = plot["time"], bench.voltage(plot, "OUT")
        mean = waves.window_mean(time, out, RUN_S - WINDOW_S, RUN_S)
        drift = (waves.window_mean(time, out, RUN_S - 1e-6, RUN_S)
                 - waves.window_mean(time, out, RUN_S - WINDOW_S, RUN_S - WINDOW_S + 1e-6)) / (WINDOW_S - 1e-6) * 1e-6
        margin, worst, _ = bench.ratings.margin(devices, plot)
        bench.log(env, f"CODE {code}: mean {mean:.4f} V over the last {WINDOW_S * 1e6:g} us, drift {drift * 1e3:.1f} mV/us, "
                       f"least margin {margin:.3f} V at {worst['device']} {worst['pair']}")
        outputs.append(mean)
        margins.append(margin)
    print(f"vout_v = {min(outputs):.6g}")
    print(f"rating_margin_v = {min(margins):.6g}")
    return 0


if __name__ == "__main__":
    bench.run(main, "unregulated")

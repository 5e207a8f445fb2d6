#!/usr/bin/env python3
"""Filkor enable cycle: EN high, low for 20 us, then high again, with every device against its rating."""


import pumpbench as bench
from measure import waves

# The run starts near regulation, so EN can fall after 2 us; the restart from 0 V is run in full.
ENABLE_S = 0.1e-6
DISABLE_S = 2e-6
REENABLE_S = 22e-6
RUN_S = 28e-6
TRIM_NOMINAL = 8

CIRCUIT = bench.top_instance(bench.TOP_PORTS)


def main():
    env = bench.environment()
    devices = bench.rated_devices(env, CIRCUIT)
    params = {"code": bench.RESET_CODE, "trim": TRIM_NOMINAL, "enable_time": ENABLE_S,
              "disable_time": DISABLE_S, "reenable_time": REENABLE_S}
    saves = sorted(set(["v(OUT)", "i(vsupply)"] + [f"v({node})" for node in bench.ratings.nodes(devices)]))
    start = bench.start_near("xfilkor.", bench.REGULATED_START, env["vdd"], bench.TARGET_V)
    bench.check_start(devices, start)
    deck = bench.write_deck(env, "enable_cycle", env["header"], CIRCUIT, params, RUN_S, saves, start)
    plot = bench.simulate(env, deck)
    time, out = plot["time"], bench.voltage(plot, "OUT")

    margin, worst, rows = bench.ratings.margin(devices, plot)
    off_level = waves.window_mean(time, out, REENABLE_S - 0.5e-6, REENABLE_S)
    # supply current with EN low, once the chain has drained; the clock and strobe still run
    idle = -waves.window_mean(time, bench.current(plot, "vsupply"), REENABLE_S - 5e-6, REENABLE_S)
    restart = waves.settling_time(time, out, REENABLE_S, bench.TARGET_V, bench.BAND_V, bench.WINDOW_S)
    bench.log(env, f"least margin {margin:.3f} V at {worst['device']} {worst['pair']} "
                   f"({worst['peak_v']:.3f} V against {worst['rating_v']} V at {worst['time_s'] * 1e6:.3f} us)")
    for row in sorted(rows, key=lambda row: row["margin_v"])[:10]:
        bench.log(env, f"  {row['device']} {row['pair']}: {row['peak_v']:.3f} V of {row['rating_v']} V")
    print(f"rating_margin_v = {margin:.6g}")
    print(f"out_before_reenable_v = {off_level:.6g}")
    print(f"supply_en_low_ua = {1e6 * idle:.4g}")
    if restart is not None:
        print(f"restart_us = {1e6 * restart:.4g}")
    return 0


if __name__ == "__main__":
    bench.run(main, "enable cycle")

#!/usr/bin/env python3
"""Filkor model sweeps at each corner: output against load for every CODE, and calibration against sink and load."""

import csv
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import calibration  # noqa: E402
import modelruns  # noqa: E402
import pumpbench as bench  # noqa: E402
from pumpbench import BenchError  # noqa: E402

LOADS_UA = range(0, 251, 25)
RUN_US = 25.0
WINDOW_US = 10.0
CORNERS = ("tt", "slow", "fast")
FIELDS = ["corner", "code", "load_ua", "vout_mean_v", "ripple_mv", "enabled_share"]


def sweep():
    env = bench.environment()
    params, _ = modelruns.block_runs(env)
    params_path = modelruns.write_parameters(env["folder"] / "model.params", params,
                                             f"Filkor model parameters at {env['corner']}")
    binary = modelruns.compile_model(env["folder"])
    rows = []
    for code in modelruns.CODES:
        for load_ua in LOADS_UA:
            figures = modelruns.run_model(binary, params_path, code, "regulated",
                                          ["vout_mean_v", "ripple_v", "enabled_share"], run_us=RUN_US,
                                          window_us=WINDOW_US, load_a=load_ua * 1e-6)
            rows.append({"corner": env["corner"], "code": code, "load_ua": load_ua,
                         "vout_mean_v": f"{figures['vout_mean_v']:.4f}", "ripple_mv": f"{figures['ripple_v'] * 1e3:.1f}",
                         "enabled_share": f"{figures['enabled_share']:.3f}"})
    with open(env["folder"] / "load.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"vout_mean_min_v = {min(float(row['vout_mean_v']) for row in rows):.6g}")
    print(f"ripple_max_mv = {max(float(row['ripple_mv']) for row in rows):.6g}")
    print(f"enabled_share_max = {max(float(row['enabled_share']) for row in rows):.6g}")
    return 0


# the sink's spread around its level at the corner, and the host load applied before DONE or after it
SINK_SCALES = (0.8, 1.0, 1.2)
CALIBRATION_HOST_LOADS_A = (0.0, 100e-6)
CALIBRATION_FIELDS = ["corner", "sink_ua", "host_load_during_ua", "calibrated_code", "cal_ok", "count_excess_pct"]


def calibration_sweep():
    env = bench.environment()
    params, binary = calibration.model(env)
    measured = params["calibration_sink_a"]
    rows = []
    for scale in SINK_SCALES:
        params["calibration_sink_a"] = scale * measured
        params_path = modelruns.write_parameters(env["folder"] / f"model_sink{scale:g}.params", params,
                                                 f"Filkor model parameters at {env['corner']}, sink x{scale:g}")
        for host_load in CALIBRATION_HOST_LOADS_A:
            code, kept, excess, _ = calibration.calibrate(env, binary, params_path, host_load)
            rows.append({"corner": env["corner"], "sink_ua": f"{scale * measured * 1e6:.1f}",
                         "host_load_during_ua": f"{host_load * 1e6:g}", "calibrated_code": code,
                         "cal_ok": int(kept), "count_excess_pct": f"{excess:.2f}"})
    with open(env["folder"] / "calibration.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, CALIBRATION_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"count_excess_max_pct = {max(float(row['count_excess_pct']) for row in rows):.6g}")
    return 0


def collect(folder):
    """The corners' tables into one, and the plot."""
    folder = pathlib.Path(folder)
    rows = []
    for corner in CORNERS:
        path = folder / "spec" / "model_load_sweep" / corner / "load.csv"
        if not path.exists():
            raise BenchError(f"the sweep at {corner} left no table at {path}")
        with open(path) as handle:
            table = list(csv.DictReader(handle))
        if not table or set(table[0]) != set(FIELDS):
            raise BenchError(f"{path} is not a load table")
        rows += table
    with open(folder / "load.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    plot(rows, ROOT / "doc" / "model_load.png")

    table = []
    for corner in CORNERS:
        path = folder / "spec" / "calibration_sweep" / corner / "calibration.csv"
        if not path.exists():
            raise BenchError(f"the calibration sweep at {corner} left no table at {path}")
        with open(path) as handle:
            table += list(csv.DictReader(handle))
    with open(folder / "calibration.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, CALIBRATION_FIELDS)
        writer.writeheader()
        writer.writerows(table)
    return 0


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(5, 6.5), sharex=True)
    for corner in CORNERS:
        for code in modelruns.CODES:
            chosen = [row for row in rows if row["corner"] == corner and int(row["code"]) == code]
            if not chosen:
                continue
            load = [float(row["load_ua"]) for row in chosen]
            style = {"color": {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}[corner],
                     "alpha": 0.4 + 0.2 * code, "linewidth": 1,
                     "label": corner if code == modelruns.CODES[-1] else None}
            axes[0].plot(load, [float(row["vout_mean_v"]) for row in chosen], **style)
            axes[1].plot(load, [float(row["ripple_mv"]) for row in chosen], **style)
            axes[2].plot(load, [float(row["enabled_share"]) for row in chosen], **style)
    axes[0].set_ylabel("mean OUT (V)")
    axes[1].set_ylabel("ripple (mV)")
    axes[2].set_ylabel("enabled share")
    axes[2].set_xlabel("load (uA)")
    axes[0].legend(fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle("Filkor model, nominal TRIM, CODE 0 to 3 (light to dark)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) == 2 and sys.argv[1] == "sweep":
        bench.run(sweep, "model_load_sweep")
    elif len(sys.argv) == 2 and sys.argv[1] == "calibrate":
        bench.run(calibration_sweep, "calibration_sweep")
    elif len(sys.argv) == 3 and sys.argv[1] == "collect":
        bench.run(lambda: collect(sys.argv[2]), "model_sweeps")
    else:
        sys.exit("usage: model_sweeps.py sweep | calibrate | collect FOLDER")

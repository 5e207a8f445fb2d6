#!/usr/bin/env python3
"""Filkor model regulation: regulated mean of the model at 100 and 200 uA, nominal TRIM, reset code."""

import modelruns
import pumpbench as bench

CODE = bench.RESET_CODE
LOADS_A = {"100ua": 100e-6, "200ua": 200e-6}
RUN_US = 30.0
WINDOW_US = 10.0


def main():
    env = bench.environment()

    # one code keeps the block runs short; its tables stand under every code's name
    params, _ = modelruns.block_runs(env, codes=[CODE])
    params_path = modelruns.write_parameters(env["folder"] / "model.params", params,
                                             f"Filkor model parameters at {env['corner']}, CODE {CODE} under every code")
    binary = modelruns.compile_model(env["folder"])

    for name, load in LOADS_A.items():
        figures = modelruns.run_model(binary, params_path, CODE, "regulated",
                                      ["vout_mean_v", "ripple_v", "enabled_share"],
                                      run_us=RUN_US, window_us=WINDOW_US, load_a=load, trim=modelruns.TRIM_NOMINAL)
        bench.log(env, f"CODE {CODE} at {load * 1e6:g} uA: mean {figures['vout_mean_v']:.4f} V, ripple "
                       f"{figures['ripple_v'] * 1e3:.1f} mV, enabled share {figures['enabled_share']:.3f}")
        print(f"vout_mean_{name}_v = {figures['vout_mean_v']:.6g}")
    return 0


if __name__ == "__main__":
    bench.run(main, "model_regulation")

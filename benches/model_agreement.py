#!/usr/bin/env python3
"""Filkor model agreement: unregulated output of the model against the transistors at one corner."""

import modelruns
import pumpbench as bench
import unregulated
from pumpbench import BenchError

MODEL_RUN_US = 30.0
MODEL_WINDOW_US = 5.0
ORDER_LEVEL_V = modelruns.REGULATED_LEVEL_V
# The transistor runs start from the model's prediction, so they settle and are judged in a shorter
# window than the unregulated row's.
TRANSISTOR_SETTLE_S = 0.3e-6
TRANSISTOR_WINDOW_S = 0.6e-6


def main():
    env = bench.environment()

    # block runs and the model
    params, charges, levels = modelruns.block_runs(env)
    block_cpu = bench.cpu_seconds()
    params_path = modelruns.write_parameters(env["folder"] / "model.params", params,
                                             f"Filkor model parameters at {env['corner']}")
    binary = modelruns.compile_model(env["folder"])
    model_v, model_charge, transistor_charge = {}, {}, {}
    for code in modelruns.CODES:
        model_v[code] = modelruns.run_model(binary, params_path, code, "unregulated", ["vout_mean_v"],
                                            run_us=MODEL_RUN_US, window_us=MODEL_WINDOW_US)["vout_mean_v"]
        model_charge[code] = modelruns.run_model(binary, params_path, code, "hold", ["continuous_charge_c"],
                                                 hold_v=ORDER_LEVEL_V)["continuous_charge_c"]
        transistor_charge[code] = modelruns.charge_at(charges, code, ORDER_LEVEL_V, levels)
        bench.log(env, f"CODE {code}: step {params[f'effective_step_v_{code}']:.4f} V, series loss "
                       f"{params[f'effective_series_loss_ohm_{code}']:.0f} Ohm, first pulse "
                       f"{params[f'first_pulse_ratio_{code}']:.3f}; at {ORDER_LEVEL_V} V the model gives "
                       f"{model_charge[code] * 1e12:.3f} pC, the transistors {transistor_charge[code] * 1e12:.3f} pC; "
                       f"model unregulated {model_v[code]:.4f} V")

    # Transistors at the codes the product runs: the reset code, and the code the calibration keeps
    # on the model, the most charge per cycle at the regulated level. Each run starts from the chain
    # of its code's pulse run near the unregulated level.
    judged = sorted({bench.RESET_CODE, modelruns.code_order(model_charge)[0]})
    devices = bench.rated_devices(env, unregulated.CIRCUIT)
    tables = {code: dict(charges[code, levels[1]]["chain"]) for code in judged}
    results = unregulated.rounds(env, devices, judged, {code: model_v[code] for code in judged}, tables,
                                 TRANSISTOR_SETTLE_S, TRANSISTOR_WINDOW_S)
    bench.log(env, f"CPU time in ngspice: {block_cpu:.1f} s block runs, {bench.cpu_seconds() - block_cpu:.1f} s transistor runs")
    drifting = [code for code in judged if abs(results[code]["drift"]) > unregulated.DRIFT_LIMIT]
    if drifting:
        raise BenchError("the transistors' OUT still drifts at CODE " + ", ".join(map(str, drifting)))

    errors = {}
    for code in judged:
        errors[code] = model_v[code] - results[code]["vout_v"]
        bench.log(env, f"CODE {code}: model {model_v[code]:.4f} V, transistors {results[code]['vout_v']:.4f} V, "
                       f"error {errors[code] * 1e3:+.1f} mV")

    # order of the codes by charge per cycle
    model_order = modelruns.code_order(model_charge)
    transistor_order = modelruns.code_order(transistor_charge)
    bench.log(env, f"codes by charge per cycle at {ORDER_LEVEL_V} V: model {model_order}, transistors {transistor_order}")

    print(f"error_mv = {max(abs(error) for error in errors.values()) * 1e3:.6g}")
    if not modelruns.orders_agree(transistor_charge, model_charge):
        raise BenchError(f"the model orders the codes by charge per cycle as {model_order}, the transistors as "
                         f"{transistor_order}, and the codes out of place differ by more than 2%")
    return 0


if __name__ == "__main__":
    bench.run(main, "model_agreement")

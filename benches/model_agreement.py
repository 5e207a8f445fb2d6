#!/usr/bin/env python3
"""Filkor model agreement: unregulated output of the model against the transistors at one corner."""

import modelruns
import pumpbench as bench
import unregulated
from pumpbench import BenchError

MODEL_RUN_US = 30.0
MODEL_WINDOW_US = 5.0
HEAVY_LOAD_A = 200e-6
# 200 uA runs where the specification's stretch row and the fast end lie, after the 100 uA runs
HEAVY_CORNERS = ("tt", "fast")
# and at the weak hot end, where the point has the 200 uA comparison alone, at the reset code
HEAVY_ONLY_POINTS = {("slow", 125.0)}
STAGES = 6
# the pump's outputs lie in this range at every corner; a guess outside it is held to its ends
GUESS_RANGE_V = (7.5, 12.0)


def load_ohm(params):
    """OUT's resistive load to VSS: the divider, and the midpoint resistors of OUT's capacitor pair."""
    return 1 / (1 / params["divider_resistance_ohm"] + 1 / (2 * params["midpoint_resistance_ohm"]))


def heavy_guess(transistor_v, pulse_c, resistive_ohm, load_a=HEAVY_LOAD_A):
    """Where the transistors' own line through their charge a cycle at 7.0 V and their unregulated
    output at 100 uA meets the demand at LOAD_A. Only transistor figures go in."""
    level = modelruns.REGULATED_LEVEL_V
    demand_100 = (modelruns.LOAD_A + transistor_v / resistive_ohm) / modelruns.CLOCK_HZ
    slope = (pulse_c - demand_100) / (level - transistor_v)
    # charge(V) = pulse_c + slope (V - 7.0) = (load + V / R) / f
    return (pulse_c - slope * level - load_a / modelruns.CLOCK_HZ) / (1 / (resistive_ohm * modelruns.CLOCK_HZ) - slope)


def first_guess(pulse_c, params, load_a=modelruns.LOAD_A):
    """Unregulated output at LOAD_A from the transistors' own charge a cycle at 7.0 V and the output
    resistance N/(f C) of an ideal chain of the pump's stage capacitors."""
    stage_f = params["node_capacitance_f_2"] + params["node_parasitic_f_2"]
    resistance = STAGES / (modelruns.CLOCK_HZ * stage_f)
    level = modelruns.REGULATED_LEVEL_V
    demand = load_a + level / load_ohm(params)
    guess = level + (pulse_c * modelruns.CLOCK_HZ - demand) * resistance
    return min(max(guess, GUESS_RANGE_V[0]), GUESS_RANGE_V[1])


def heavy_comparison(env, params_path, binary, devices, guesses, tables, codes=(bench.RESET_CODE,)):
    """Model against transistors at 200 uA for CODES, the transistors from GUESSES and TABLES."""
    results = unregulated.rounds(env, devices, list(codes), guesses, tables, load_a=HEAVY_LOAD_A)
    errors = {}
    for code in codes:
        if abs(results[code]["drift"]) > unregulated.DRIFT_LIMIT:
            raise BenchError(f"the transistors' OUT still drifts at 200 uA, CODE {code}")
        model = modelruns.run_model(binary, params_path, code, "unregulated", ["vout_mean_v"],
                                    run_us=MODEL_RUN_US, window_us=MODEL_WINDOW_US,
                                    load_a=HEAVY_LOAD_A)["vout_mean_v"]
        errors[code] = model - results[code]["vout_v"]
        bench.log(env, f"CODE {code} at 200 uA: model {model:.4f} V, transistors {results[code]['vout_v']:.4f} V, "
                       f"error {errors[code] * 1e3:+.1f} mV")
    print(f"error_200ua_mv = {max(abs(error) for error in errors.values()) * 1e3:.6g}")


def heavy_start(env):
    """Block runs of the reset code, and where its transistors start at 200 uA without a run at
    100 uA: a level guessed from their own charge a cycle at 7.0 V, and the unregulated start table."""
    code = bench.RESET_CODE
    params, pulses = modelruns.block_runs(env, codes=[code], pulse_codes=[code])
    guesses = {code: first_guess(pulses[code]["continuous_c"], params, HEAVY_LOAD_A)}
    return params, guesses, {code: dict(bench.UNREGULATED_START)}


def heavy_only(env):
    """The 200 uA comparison alone, from heavy_start."""
    params, guesses, tables = heavy_start(env)
    block_cpu = bench.cpu_seconds()
    params_path = modelruns.write_parameters(env["folder"] / "model.params", params,
                                             f"Filkor model parameters at {env['corner']}, {env['temp']:g} C, "
                                             f"CODE {bench.RESET_CODE}")
    binary = modelruns.compile_model(env["folder"])
    devices = bench.rated_devices(env, unregulated.CIRCUIT)
    heavy_comparison(env, params_path, binary, devices, guesses, tables)
    bench.log(env, f"CPU time in ngspice: {block_cpu:.1f} s block runs, {bench.cpu_seconds() - block_cpu:.1f} s transistor runs")
    return 0


def main():
    env = bench.environment()
    if (env["corner"], env["temp"]) in HEAVY_ONLY_POINTS:
        return heavy_only(env)

    # block runs, with the whole pump's pulse at 7.0 V as a check on the stages' sum
    params, pulses = modelruns.block_runs(env, pulse_codes=list(modelruns.CODES))
    block_cpu = bench.cpu_seconds()
    params_path = modelruns.write_parameters(env["folder"] / "model.params", params,
                                             f"Filkor model parameters at {env['corner']}")
    binary = modelruns.compile_model(env["folder"])
    model_v, model_c, sums = {}, {}, {}
    for code in modelruns.CODES:
        model_v[code] = modelruns.run_model(binary, params_path, code, "unregulated", ["vout_mean_v"],
                                            run_us=MODEL_RUN_US, window_us=MODEL_WINDOW_US)["vout_mean_v"]
        model_c[code] = modelruns.run_model(binary, params_path, code, "hold", ["continuous_charge_c"],
                                            hold_v=modelruns.REGULATED_LEVEL_V)["continuous_charge_c"]
        sums[code] = 100 * (model_c[code] / pulses[code]["continuous_c"] - 1)
        bench.log(env, f"CODE {code}: at {modelruns.REGULATED_LEVEL_V} V the stages give {model_c[code] * 1e12:.3f} pC, "
                       f"the whole pump {pulses[code]['continuous_c'] * 1e12:.3f} pC ({sums[code]:+.2f}%); "
                       f"model unregulated {model_v[code]:.4f} V")

    # Transistors at the reset code and at the code with the most charge a cycle at 7.0 V in the
    # whole-pump pulse runs. Each starts from the unregulated bench's chain table at a level guessed
    # from its own charge a cycle.
    judged = sorted({bench.RESET_CODE, max(modelruns.CODES, key=lambda code: pulses[code]["continuous_c"])})
    devices = bench.rated_devices(env, unregulated.CIRCUIT)
    guesses = {code: first_guess(pulses[code]["continuous_c"], params) for code in judged}
    tables = {code: dict(bench.UNREGULATED_START) for code in judged}
    results = unregulated.rounds(env, devices, judged, guesses, tables)
    drifting = [code for code in judged if abs(results[code]["drift"]) > unregulated.DRIFT_LIMIT]
    if drifting:
        raise BenchError("the transistors' OUT still drifts at CODE " + ", ".join(map(str, drifting)))
    errors = {}
    for code in judged:
        errors[code] = model_v[code] - results[code]["vout_v"]
        bench.log(env, f"CODE {code} at 100 uA: model {model_v[code]:.4f} V, transistors {results[code]['vout_v']:.4f} V, "
                       f"error {errors[code] * 1e3:+.1f} mV")
    print(f"error_mv = {max(abs(error) for error in errors.values()) * 1e3:.6g}")
    print(f"stage_sum_error_pct = {max(abs(value) for value in sums.values()):.4g}")

    # 200 uA at the reset code, warm-started from the transistors' own state at 100 uA
    if env["corner"] in HEAVY_CORNERS and not env["mismatch"]:
        code = bench.RESET_CODE
        heavy = {code: heavy_guess(results[code]["vout_v"], pulses[code]["continuous_c"], load_ohm(params))}
        heavy_comparison(env, params_path, binary, devices, heavy, tables)
    bench.log(env, f"CPU time in ngspice: {block_cpu:.1f} s block runs, {bench.cpu_seconds() - block_cpu:.1f} s transistor runs")
    return 0


if __name__ == "__main__":
    bench.run(main, "model_agreement")

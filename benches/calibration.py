#!/usr/bin/env python3
"""Filkor calibration bench: the logic on the model at one corner, against every code in a long run."""

import concurrent.futures

import modelruns
import pumpbench as bench
from pumpbench import BenchError

SOURCES = [bench.ROOT / "model" / "filkor_model.sv", bench.ROOT / "model" / "bench_clock.sv",
           bench.ROOT / "rtl" / "filkor_cal.sv", bench.ROOT / "model" / "tb_calibration.sv"]
# 100 us for OUT to reach its limit cycle, then 1 ms counted
SETTLE_CYCLES = 2000
WINDOW_CYCLES = 20000
# four codes of at most 1024 + 64 + 1024 cycles, with start-up to spare
LIMIT_CYCLES = 12000
# the logic's own window, opened at start phases one cycle apart, under the calibration sink
LOGIC_WINDOW_CYCLES = 1024
START_PHASES = 8
# The logic reads PUMP_ON alone and the model's own decisions read OUT at each event, so the port
# OUT is refreshed once a half cycle: 40% less Icarus time, and counts that differ only by rounding.
PORT_STEP = "+filkor_out_step_ns=25"

CALLOAD_DECK = """\
Filkor calibration sink at 7.0 V
.include {header}
.include {netlist}
Vsupply VDD 0 {{vdd}}
Vout OUT 0 7.0
Vcal CAL_LOAD 0 {{vdd}}
Xcalload VDD 0 CAL_LOAD OUT filkor_calload
.control
op
let calibration_sink_a = -i(vout)
echo "calibration_sink_a = $&calibration_sink_a"
.endc
.end
"""


def calibration_sink(env):
    deck = modelruns.deck_file(env, "calibration_sink", CALLOAD_DECK.format(
        header=env["header"], netlist=env["netlist"]).splitlines())
    text = bench.run_ngspice(env, deck)
    return modelruns.printed(text, ["calibration_sink_a"], "the calibration sink's operating point")["calibration_sink_a"]


def model(env):
    """Block runs at this corner with the sink the logic switches on, and the compiled testbench."""
    params, _ = modelruns.block_runs(env)
    params["calibration_sink_a"] = calibration_sink(env)
    return params, modelruns.compile_sources(env["folder"] / "tb_calibration.vvp", SOURCES)


def calibrate(env, binary, params_path, calibration_host_load_a=0.0):
    """Enabled cycles of every code held, and the code the logic keeps with its own count, in a long run."""
    window = [PORT_STEP, f"+settle_cycles={SETTLE_CYCLES}", f"+window_cycles={WINDOW_CYCLES}"]
    runs = [window + [f"+code={code}"] for code in modelruns.CODES]
    runs.append(window + ["+calibrate", f"+limit_cycles={LIMIT_CYCLES}", f"+calibration_host_load_a={calibration_host_load_a:g}"])
    with concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
        texts = list(pool.map(lambda plusargs: modelruns.run_vvp(binary, params_path, plusargs), runs))
    counts = {}
    for code, text in zip(modelruns.CODES, texts):
        figures = modelruns.printed(text, ["enabled_cycles", "vout_v"], f"the run at CODE {code}")
        counts[code] = figures["enabled_cycles"]
        bench.log(env, f"CODE {code}: {counts[code]:.0f} enabled cycles of {WINDOW_CYCLES}, OUT {figures['vout_v']:.4f} V "
                       f"at the end")
    chosen = modelruns.printed(texts[-1], ["calibration_cycles", "calibrated_code", "cal_ok", "enabled_cycles"],
                               "the calibration run")
    code = int(chosen["calibrated_code"])
    best = min(counts.values())
    excess = 100 * (counts[code] - best) / best
    bench.log(env, f"the logic kept CODE {code} (CAL_OK {chosen['cal_ok']:.0f}) after {chosen['calibration_cycles']:.0f} "
                   f"cycles with {calibration_host_load_a * 1e6:g} uA of host load, then counted "
                   f"{chosen['enabled_cycles']:.0f} enabled cycles under the host load; {excess:.2f}% over the best")
    fixed = {each: 100 * (counts[each] - best) / best for each in modelruns.CODES}
    return code, chosen["cal_ok"] == 1, excess, fixed


def window_spread(binary, params_path):
    """Each code's count in the logic's window under the sink, over START_PHASES start phases, all
    counted in one run of the code."""
    arguments = [[PORT_STEP, f"+code={code}", "+sink", f"+settle_cycles={SETTLE_CYCLES}",
                  f"+window_cycles={LOGIC_WINDOW_CYCLES}", f"+phases={START_PHASES}"] for code in modelruns.CODES]
    with concurrent.futures.ThreadPoolExecutor(len(arguments)) as pool:
        texts = list(pool.map(lambda plusargs: modelruns.run_vvp(binary, params_path, plusargs), arguments))
    names = ["enabled_cycles"] + [f"enabled_cycles_phase_{phase}" for phase in range(1, START_PHASES)]
    return {code: list(modelruns.printed(text, names, f"the window run at CODE {code}").values())
            for code, text in zip(modelruns.CODES, texts)}


def main():
    env = bench.environment()
    params, binary = model(env)
    params_path = modelruns.write_parameters(env["folder"] / "model.params", params,
                                             f"Filkor model parameters at {env['corner']}")
    bench.log(env, f"calibration sink {params['calibration_sink_a'] * 1e6:.1f} uA")
    code, kept, excess, fixed = calibrate(env, binary, params_path)
    if not kept:
        raise BenchError("the calibration kept no code")
    print(f"calibrated_code = {code}")
    print(f"count_excess_pct = {excess:.4g}")
    for each, value in fixed.items():
        print(f"fixed_code{each}_excess_pct = {value:.4g}")
    print(f"reset_code_excess_pct = {fixed[bench.RESET_CODE]:.4g}")

    # the count's spread in the logic's window against the gap between codes
    counts = window_spread(binary, params_path)
    means = {each: sum(values) / len(values) for each, values in counts.items()}
    spread = max(max(values) - min(values) for values in counts.values())
    best = min(means, key=means.get)
    gap = min(means[each] - means[best] for each in means if each != best)
    bench.log(env, "counts in the logic's window under the sink, over " + f"{START_PHASES} start phases: "
                   + "; ".join(f"CODE {each} {min(values):.0f} to {max(values):.0f}" for each, values in counts.items()))
    print(f"window_spread_counts = {spread:.4g}")
    print(f"window_gap_counts = {gap:.4g}")
    return 0


if __name__ == "__main__":
    bench.run(main, "calibration")

#!/usr/bin/env python3
"""Filkor regulation bench: production trim at 27 C and 1.8 V, then the corner with that code."""

import re
import sys

import blockstore
import modelruns
import pumpbench as bench
from pumpbench import BenchError
from measure import waves

TRIM_NOMINAL = 8
TRIM_CODES = range(16)
CODES = range(4)
SHARE = 0.05

# Runs that start near regulation hold EN low for two clock cycles. Their window opens once the
# mean over the last SETTLE_WIDTH_S has entered the band and stays there, by SETTLE_S at the latest.
# A full run's ripple needs the limit cycle, which the chain takes longer to reach from its start
# table: at fast silicon and -40 C a window from 0.6 us read 241 mV against 251 to 256 mV in every
# 2 us window from 1.6 us on, so full runs open theirs at FULL_SETTLE_S.
WARM_ENABLE_S = 0.1e-6
SETTLE_WIDTH_S = 0.5e-6
SETTLE_S = 0.6e-6
FULL_SETTLE_S = 2.0e-6
MEAN_WINDOW_S = 0.6e-6
CODE_WINDOW_S = 2e-6
# At tt the model's enabled share per code is held to these runs, so their window is longer.
SHARE_WINDOW_S = 4e-6
SHARE_CORNER = "tt"
# Runs from zero judge start-up up to 10 us, and hold it for another 0.5 us. They end early once
# the trailing mean has stayed in the band for 0.5 us, at three pauses 0.25 us apart.
STARTUP_LIMIT_S = 10e-6
COLD_RUN_S = bench.ENABLE_S + STARTUP_LIMIT_S + 0.5e-6
COLD_HOLD = bench.Hold("OUT", bench.TARGET_V, bench.BAND_V, bench.WINDOW_S, bench.ENABLE_S + 2e-6)

CIRCUIT = bench.top_instance(bench.TOP_PORTS)
PREFIX = "xfilkor."

# Full runs check every comparator decision in their window against the sign of FB - REF less the
# comparator's offset at the corner, where that exceeds the margin at the strobe. The probes are the
# comparator's own inputs, past the 10 Ohm wire on FB. All five are rated nodes, so they add no vector.
DECISION_MARGIN_V = 1e-3
DECISION_NODES = [PREFIX + "fb_comparator", "ref", PREFIX + "strobe_comparator", "clk", "above"]


def code_window(env):
    return SHARE_WINDOW_S if env["corner"] == SHARE_CORNER else CODE_WINDOW_S


def divider_taps(env):
    """FB over OUT for every TRIM code, from the divider alone at 27 C and 1.8 V without mismatch."""
    text = bench.production_header(env).read_text()
    text = re.sub(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)1", r"\g<1>0", text, flags=re.M | re.I)
    header = env["folder"] / "nominal_header.spice"
    header.write_text(text)
    lines = ["Filkor divider taps", f".include {header}", f".include {env['netlist']}",
             ".func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}",
             ".param trim=8", "Vout OUT 0 7"]
    lines += [f"Vtrim{k} TRIM{k} 0 {{vdd * bit(trim, {2 ** k})}}" for k in range(4)]
    lines += ["Xdivider OUT FB TRIM0 TRIM1 TRIM2 TRIM3 0 filkor_divider", ".control"]
    for code in TRIM_CODES:
        lines += [f"alterparam trim={code}", "reset", "op", "let tap = v(fb) / v(out)", f'echo "tap {code} $&tap"']
    lines += [".endc", ".end"]
    deck = env["folder"] / "divider_taps.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = bench.run_ngspice(env, deck)
    taps = {int(code): float(value) for code, value in re.findall(r"^tap (\d+) (\S+)$", log, re.M)}
    if sorted(taps) != list(TRIM_CODES):
        raise BenchError("the divider tap sweep did not report every TRIM code")
    return taps


class Run:
    """One regulated run that starts near regulation: its deck, and its figures once simulated.

    A full run saves every rated node and the supply, and takes the longer window that the
    enabled-cycle count needs. A mean run saves OUT alone.
    """

    def __init__(self, env, devices, name, header, vdd, trim, code, expected, full):
        self.env, self.devices, self.name = env, devices, name
        self.vdd, self.trim, self.code, self.full = vdd, trim, code, full
        self.window = code_window(env) if full else MEAN_WINDOW_S
        self.stop = (FULL_SETTLE_S if full else SETTLE_S) + self.window
        start = bench.start_near(PREFIX, bench.REGULATED_START, vdd, expected)
        bench.check_start(devices, start)
        saves = ["v(OUT)"]
        if full:
            saves += ["v(VDD)", "i(vsupply)", "v(PUMP_ON)"] + [f"v({node})" for node in bench.ratings.nodes(devices)]
            saves += [f"v({node})" for node in DECISION_NODES]
        params = {"code": code, "trim": trim, "enable_time": WARM_ENABLE_S}
        self.deck = bench.write_deck(env, name, header, CIRCUIT, params, self.stop, sorted(set(saves)), start)

    def measure(self, plot):
        """Figures over the window, which opens only once OUT has settled to its own mean."""
        time, out = plot["time"], bench.voltage(plot, "OUT")
        start = self.stop - self.window
        mean = waves.window_mean(time, out, start, self.stop)
        own = waves.settling_time(time, out, 0.0, mean, bench.BAND_V, SETTLE_WIDTH_S)
        target = waves.settling_time(time, out, 0.0, bench.TARGET_V, bench.BAND_V, SETTLE_WIDTH_S)
        self.settled = target is not None and target <= start
        self.figures = {"vout_mean_v": mean}
        text = (f"{self.name}: TRIM {self.trim} CODE {self.code}, mean {mean:.4f} V over "
                f"{start * 1e6:.2f} to {self.stop * 1e6:.2f} us, settled within 2% of 7.00 V "
                f"{'never' if target is None else f'at {target * 1e6:.2f} us'}")
        if own is None or own > start:
            bench.log(self.env, text)
            raise BenchError(f"{self.name}: OUT did not settle before its window opened "
                             f"(mean {mean:.4f} V over the window)")
        if self.full:
            margin, worst, _ = bench.ratings.margin(self.devices, plot)
            fb, ref, strobe, clock, above = (bench.voltage(plot, node) for node in DECISION_NODES)
            # PUMP_ON at each rising CLK edge, as the calibration logic samples it
            cycles = waves.enabled_cycles(time, bench.voltage(plot, "PUMP_ON"), clock, 0.3 * self.vdd, 0.7 * self.vdd,
                                          start, self.stop)
            power = waves.supply_power(time, bench.voltage(plot, "VDD"), bench.current(plot, "vsupply"), start, self.stop)
            self.decisions = waves.comparator_decisions(time, fb, ref, strobe, clock, above, 0.3 * self.vdd,
                                                        0.7 * self.vdd, start, self.stop)
            self.figures.update({
                "ripple_mv": 1e3 * waves.window_peak_to_peak(time, out, start, self.stop),
                "supply_power_mw": 1e3 * power,
                "rating_margin_v": margin,
                "cycles": cycles,
            })
            text += (f", ripple {self.figures['ripple_mv']:.1f} mV, {cycles} enabled cycles, "
                     f"{len(self.decisions)} comparator decisions, "
                     f"supply {self.figures['supply_power_mw']:.3f} mW, least margin {margin:.3f} V at "
                     f"{worst['device']} {worst['pair']} ({worst['peak_v']:.3f} V of {worst['rating_v']} V)")
        bench.log(self.env, text)
        return self

    def judged(self):
        """The figures of a judged run, whose window must open after OUT settled within 2% of 7.00 V."""
        if not self.settled:
            raise BenchError(f"{self.name}: OUT never settled within 2% of 7.00 V before the window "
                             f"(mean {self.figures['vout_mean_v']:.4f} V), so the run gives no figure")
        return self.figures


def comparator_offset(env):
    """Offset of the comparator at the corner, from its own bench under the run's header. The model's
    block runs read the same run."""
    text = blockstore.made_once(env, modelruns.offset_deck(env), lambda deck: bench.run_ngspice(env, deck))
    found = re.findall(r"^offset_mv = (\S+)$", text, re.M)
    try:
        (offset_mv,) = [float(value) for value in found]
    except ValueError:
        raise BenchError(f"the comparator offset bench printed offset_mv {found}") from None
    # the bisection spans +/-30 mV, so a value at its end is no measurement
    if not abs(offset_mv) < 29.9:
        raise BenchError(f"the comparator offset bench printed offset_mv = {offset_mv}")
    return offset_mv * 1e-3


def run_all(env, runs):
    plots = bench.simulate_all(env, [run.deck for run in runs])
    return [run.measure(plot) for run, plot in zip(runs, plots)]


def production_trim(env, devices, full):
    """Production trim at 27 C and 1.8 V with the corner's process and the sample's mismatch.

    OUT scales as 1/tap, so the run at TRIM 8 predicts every code, as a tester would from one
    reading. Where the corner is the production point the predicted code is checked by a run of
    its own, which is also the corner's run of the reset code, and another code is run only where
    its prediction from the best run so far is closer to 7.00 V. Elsewhere the prediction stands.
    """
    taps = divider_taps(env)
    header = bench.production_header(env)
    production = env["temp"] == bench.PRODUCTION_TEMP and env["vdd"] == bench.PRODUCTION_VDD
    runs = {}

    def error(value):
        return abs(value - bench.TARGET_V)

    def mean(code):
        return runs[code].figures["vout_mean_v"]

    def predict(code, base):
        return mean(base) * taps[base] / taps[code]

    def measure(code, expected, name):
        run = Run(env, devices, name, header, bench.PRODUCTION_VDD, code, bench.RESET_CODE, expected,
                  full and production)
        runs[code] = run_all(env, [run])[0]

    measure(TRIM_NOMINAL, bench.TARGET_V, "trim_nominal")
    if not production:
        best = min(TRIM_CODES, key=lambda code: error(predict(code, TRIM_NOMINAL)))
        level = predict(best, TRIM_NOMINAL)
        bench.log(env, f"production trim: TRIM {best} predicted at {level:.4f} V from TRIM {TRIM_NOMINAL}")
        return best, mean(TRIM_NOMINAL), level, None

    for _ in TRIM_CODES:
        best = min(runs, key=lambda code: error(mean(code)))
        candidates = [code for code in TRIM_CODES if code not in runs and error(predict(code, best)) < error(mean(best))]
        if not candidates:
            break
        code = min(candidates, key=lambda code: error(predict(code, best)))
        measure(code, predict(code, best), f"trim_{code}")
    else:
        raise BenchError("the trim search did not close on a code")

    neighbours = ", ".join(f"TRIM {code} {mean(code) if code in runs else predict(code, best):.4f} V"
                           f"{'' if code in runs else ' predicted'}"
                           for code in (best - 1, best + 1) if code in TRIM_CODES)
    bench.log(env, f"production trim: TRIM {best} gives {mean(best):.4f} V after {len(runs)} runs; "
                   f"neighbours {neighbours}")
    return best, mean(TRIM_NOMINAL), mean(best), runs[best]


def main():
    env = bench.environment()
    devices = bench.rated_devices(env, CIRCUIT)
    full = not env["mismatch"]
    trim, untrimmed, level, reused = production_trim(env, devices, full)

    # mismatch samples hold the reset code
    codes = list(CODES) if full else [bench.RESET_CODE]
    pending = [code for code in codes if not (code == bench.RESET_CODE and reused)]
    runs = [Run(env, devices, f"corner_code{code}", env["header"], env["vdd"], trim, code, level, full)
            for code in pending]
    done = {run.code: run for run in run_all(env, runs)}
    if reused:
        done[bench.RESET_CODE] = reused
    print(f"trim_code = {trim}")
    print(f"untrimmed_error_pct = {100 * (untrimmed - bench.TARGET_V) / bench.TARGET_V:.4f}")
    if not full:
        print(f"vout_mean_v = {done[bench.RESET_CODE].judged()['vout_mean_v']:.6g}")
        log_cpu(env)
        return 0

    # codes the product can run here
    counts = {code: done[code].figures["cycles"] for code in codes}
    judged = waves.fewest_cycles(counts, bench.RESET_CODE, SHARE)
    bench.log(env, f"enabled cycles over {code_window(env) * 1e6:g} us: " +
              ", ".join(f"CODE {code} {count}" for code, count in counts.items()) +
              f"; judged CODE {', '.join(str(code) for code in judged)}")
    figures = {code: done[code].judged() for code in judged}

    offset = comparator_offset(env)
    wrong = {code: waves.wrong_decisions(done[code].decisions, offset, DECISION_MARGIN_V) for code in codes}
    bench.log(env, f"comparator decisions against FB - REF less the offset of {offset * 1e3:.3f} mV, where that exceeds "
                   f"{DECISION_MARGIN_V * 1e3:g} mV: " +
              ", ".join(f"CODE {code} {count} of {len(done[code].decisions)}"
                        f"{'' if worst is None else f' (worst at {worst * 1e3:+.2f} mV)'}"
                        for code, (count, worst) in wrong.items()))

    # Start-up and the model are judged at the sign-off corners; a point added for the ripple makes
    # neither its runs from zero nor the model's block runs.
    corner = (env["corner"], env["temp"]) in CORNER_POINTS
    cold = run_all_cold(env, devices, trim, judged) if corner else {}
    if not corner:
        bench.log(env, f"no runs from zero and no model figures at {env['corner']}, {env['temp']:g} C: start-up and "
                       "the model are judged at the sign-off corners only")
    margins = [done[code].figures["rating_margin_v"] for code in codes] + [run["rating_margin_v"] for run in cold.values()]
    print(f"vout_mean_v = {waves.farthest([figures[code]['vout_mean_v'] for code in judged], bench.TARGET_V):.6g}")
    print(f"ripple_mv = {max(figures[code]['ripple_mv'] for code in judged):.6g}")
    print(f"supply_power_mw = {max(done[code].figures['supply_power_mw'] for code in codes):.6g}")
    print(f"rating_margin_v = {min(margins):.6g}")
    print(f"wrong_decisions = {sum(count for count, _ in wrong.values())}")
    log_cpu(env)
    if not corner:
        return 0
    startups = [cold[code]["startup_us"] for code in judged]
    if None in startups:
        # no figure: the row then fails as unmeasured rather than passing on a made-up number
        print("startup_us not printed: the output of a run from zero never stayed within 2% of 7.00 V",
              file=sys.stderr)
        return 0
    print(f"startup_us = {max(startups):.4g}")
    model_figures(env, trim, codes, judged, done, cold)
    return 0


def model_figures(env, trim, codes, judged, done, cold):
    """The model's start-up, ripple and enabled share from its own block runs at this corner, against
    these runs. None of them is a fit point of the model."""
    # every code where the share is judged, the judged codes elsewhere
    if env["corner"] != SHARE_CORNER:
        codes = list(judged)
    params, _ = modelruns.block_runs(env, codes=codes)
    params_path = modelruns.write_parameters(env["folder"] / "model.params", params,
                                             f"Filkor model parameters at {env['corner']}, CODE "
                                             + ", ".join(map(str, codes)))
    binary = modelruns.compile_model(env["folder"])
    window_us = code_window(env) * 1e6
    names = ["vout_mean_v", "ripple_v", "enabled_share", "startup_us"]
    model = {code: modelruns.run_model(binary, params_path, code, "regulated", names, trim=trim,
                                       run_us=MODEL_SETTLE_US + window_us, window_us=window_us) for code in codes}
    cycles = code_window(env) / modelruns.PERIOD_S
    share = {code: done[code].figures["cycles"] / cycles for code in codes}
    # The model's share is its expected share, over MODEL_SHARE_US; over the transistors' 80 cycles
    # it would add a count step of its own, 1.25 points, to theirs.
    if env["corner"] == SHARE_CORNER:
        for code in codes:
            model[code]["enabled_share"] = modelruns.run_model(
                binary, params_path, code, "regulated", ["enabled_share"], trim=trim,
                run_us=MODEL_SETTLE_US + MODEL_SHARE_US, window_us=MODEL_SHARE_US)["enabled_share"]
    for code in codes:
        bench.log(env, f"model CODE {code}: mean {model[code]['vout_mean_v']:.4f} V, ripple "
                       f"{model[code]['ripple_v'] * 1e3:.1f} mV, enabled share {model[code]['enabled_share']:.4f} "
                       f"(transistors {share[code]:.4f} over {cycles:.0f} cycles), start-up "
                       f"{model[code]['startup_us']:.3f} us")
    startup = {code: 100 * (model[code]["startup_us"] / cold[code]["startup_us"] - 1) for code in judged}
    ripple = {code: model[code]["ripple_v"] * 1e3 - done[code].figures["ripple_mv"] for code in judged}
    shares = {code: 100 * (model[code]["enabled_share"] - share[code]) for code in codes}
    misses = order_misses(share, {code: model[code]["enabled_share"] for code in codes})
    bench.log(env, "model against the transistors: start-up " + ", ".join(f"CODE {code} {value:+.1f}%" for code, value in startup.items())
              + "; ripple " + ", ".join(f"CODE {code} {value:+.1f} mV" for code, value in ripple.items())
              + "; enabled share " + ", ".join(f"CODE {code} {value:+.2f} points" for code, value in shares.items())
              + f"; {len(misses)} pairs of codes out of order" + "".join(f" ({a} before {b})" for a, b in misses))
    print(f"model_startup_error_pct = {max(abs(value) for value in startup.values()):.4g}")
    print(f"model_ripple_error_mv = {max(abs(value) for value in ripple.values()):.4g}")
    if env["corner"] == SHARE_CORNER:
        print(f"model_share_error_points = {max(abs(value) for value in shares.values()):.4g}")
        print(f"model_order_misses = {len(misses)}")


# the sign-off corners, each at its own temperature
CORNER_POINTS = {("tt", 27.0), ("slow", -40.0), ("fast", 125.0)}
# the model's regulated runs start from its rest state, so they settle first
MODEL_SETTLE_US = 10.0
MODEL_SHARE_US = 100.0
ORDER_SHARE = 0.02


def order_misses(transistors, model, share=ORDER_SHARE):
    """Pairs of codes (fewer cycles first on the transistors) whose shares differ by more than SHARE
    of the larger on the transistors and which the model puts the other way round."""
    misses = []
    for a in transistors:
        for b in transistors:
            if transistors[a] < transistors[b] and transistors[b] - transistors[a] > share * transistors[b] \
                    and not model[a] < model[b]:
                misses.append((a, b))
    return misses


def run_all_cold(env, devices, trim, codes):
    """Start-up and rating margin from zero, at the codes judged here."""
    saves = sorted(set(["v(OUT)"] + [f"v({node})" for node in bench.ratings.nodes(devices)]))
    decks = [bench.write_deck(env, f"startup_code{code}", env["header"], CIRCUIT, {"code": code, "trim": trim},
                              COLD_RUN_S, saves, hold=COLD_HOLD) for code in codes]
    figures = {}
    for code, plot in zip(codes, bench.simulate_all(env, decks)):
        time, out = plot["time"], bench.voltage(plot, "OUT")
        startup = waves.settling_time(time, out, bench.ENABLE_S, bench.TARGET_V, bench.BAND_V, bench.WINDOW_S)
        margin, worst, _ = bench.ratings.margin(devices, plot)
        figures[code] = {"startup_us": None if startup is None else 1e6 * startup, "rating_margin_v": margin}
        # the mean at the end cross-checks the runs that start near regulation
        tail = waves.window_mean(time, out, time[-1] - MEAN_WINDOW_S, time[-1])
        bench.log(env, f"startup_code{code}: TRIM {trim}, start-up "
                       f"{'none' if startup is None else f'{startup * 1e6:.3f} us'}, run ended at {time[-1] * 1e6:.2f} us, "
                       f"mean {tail:.4f} V over its last {MEAN_WINDOW_S * 1e6:g} us, least margin {margin:.3f} V at "
                       f"{worst['device']} {worst['pair']} ({worst['peak_v']:.3f} V of {worst['rating_v']} V "
                       f"at {worst['time_s'] * 1e6:.3f} us)")
    return figures


def log_cpu(env):
    bench.log(env, f"CPU time of this point: {bench.cpu_seconds():.1f} s in ngspice")


if __name__ == "__main__":
    bench.run(main, "regulation")

import math
import shutil
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import model_agreement  # noqa: E402
import modelruns  # noqa: E402
import regulation  # noqa: E402
import slice as slices  # noqa: E402
from modelruns import BenchError  # noqa: E402

DROPS = [0.0, 0.25, 0.7, 1.6]
STAGE_F = [60e-12, 20e-12, 20e-12, 20e-12, 20e-12, 20e-12]
PARASITIC_F = [0.25e-12, 0.2e-12, 0.2e-12, 0.2e-12, 0.2e-12, 0.2e-12]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    return modelruns.compile_model(tmp_path_factory.mktemp("model"))


def linear_params(conductance_f=10e-12, input_f=60e-12, leak_c=0.0):
    """A model whose switches pass CONDUCTANCE_F of charge a volt of on-drop with stiff nodes, at
    every level and code, and whose lower nodes lose LEAK_C more each cycle."""
    params = {"supply_v": 1.8, "clock_frequency_hz": 20e6, "on_time_s": 22e-9, "phase_delay_s": 6e-9,
              "divider_resistance_ohm": 2e6, "midpoint_resistance_ohm": 1e18, "load_capacitance_f": 100e-12,
              "output_parasitic_f": 0.0, "output_capacitor_f": 0.0, "reference_v": 1.2, "comparator_offset_v": 0.0,
              "strobe_delay_s": 10e-9, "calibration_sink_a": 100e-6, "load_a": 100e-6, "rest_out_v": 0.0}
    params.update({f"tap_ratio_{trim}": 0.18 - 0.001 * trim for trim in range(16)})
    for stage in range(1, 7):
        params[f"node_capacitance_f_{stage}"] = STAGE_F[stage - 1]
        params[f"node_parasitic_f_{stage}"] = PARASITIC_F[stage - 1]
        params[f"rest_v_{stage}"] = 1.0
    params.update({f"on_v_{index}": drop for index, drop in enumerate(DROPS)})
    for kind in ("even", "odd", "output"):
        for level in range(3):
            params[f"level_v_{kind}_{level}"] = 2.0 + 3.5 * level
            for code in range(4):
                for index, drop in enumerate(DROPS):
                    params[f"charge_{kind}_hi_{code}_{level}_{index}"] = conductance_f * drop
                    params[f"charge_{kind}_lo_{code}_{level}_{index}"] = conductance_f * drop + leak_c
    for code in range(4):
        for index, drop in enumerate(DROPS):
            params[f"charge_input_hi_{code}_{index}"] = input_f * drop
            params[f"charge_input_lo_{code}_{index}"] = input_f * drop
    return params


def reference_held_charge(params, conductance_f, input_f, out_v, leak_c=0.0, cycles=400):
    """The same stepping written out with exact exponentials: charge a cycle into OUT held at OUT_V."""
    total = [params[f"node_capacitance_f_{k}"] + params[f"node_parasitic_f_{k}"] for k in range(1, 7)]
    step = [params["supply_v"] * params[f"node_capacitance_f_{k}"] / total[k - 1] for k in range(1, 7)]
    node = [1.0] * 6

    def moved(drop, per_volt, charge_per_volt):
        return drop / per_volt * (1 - math.exp(-charge_per_volt * per_volt)) if drop > 0 else 0.0

    delivered = []
    for _ in range(cycles):
        # PHA half: input, 2 to 3, 4 to 5, 6 to OUT
        node[0] += moved(params["supply_v"] - node[0], 1 / total[0], input_f) / total[0]
        for lower in (1, 3):
            charge = moved(node[lower] + step[lower] - node[lower + 1], 1 / total[lower] + 1 / total[lower + 1],
                           conductance_f)
            node[lower] -= (charge + leak_c) / total[lower]
            node[lower + 1] += charge / total[lower + 1]
        charge = moved(node[5] + step[5] - out_v, 1 / total[5], conductance_f)
        node[5] -= (charge + leak_c) / total[5]
        delivered.append(charge)
        # PHB half: 1 to 2, 3 to 4, 5 to 6
        for lower in (0, 2, 4):
            charge = moved(node[lower] + step[lower] - node[lower + 1], 1 / total[lower] + 1 / total[lower + 1],
                           conductance_f)
            node[lower] -= (charge + leak_c) / total[lower]
            node[lower + 1] += charge / total[lower + 1]
    return float(np.mean(delivered[-10:]))


# model against its own equations
@pytest.mark.parametrize("conductance_f,leak_c", [(10e-12, 0.0), (20e-12, 0.0), (10e-12, 1e-12)])
def test_held_charge_against_reference(binary, tmp_path, conductance_f, leak_c):
    params = linear_params(conductance_f, leak_c=leak_c)
    path = modelruns.write_parameters(tmp_path / "linear.params", params)
    figures = modelruns.run_model(binary, path, 1, "hold", ["continuous_charge_c"], hold_v=7.0, hold_cycles=400)
    expected = reference_held_charge(params, conductance_f, 60e-12, 7.0, leak_c)
    assert figures["continuous_charge_c"] == pytest.approx(expected, rel=0.005)


def test_stronger_switch_moves_more(binary, tmp_path):
    weak = modelruns.write_parameters(tmp_path / "weak.params", linear_params(5e-12))
    strong = modelruns.write_parameters(tmp_path / "strong.params", linear_params(20e-12))
    low = modelruns.run_model(binary, weak, 0, "hold", ["continuous_charge_c"], hold_v=7.0, hold_cycles=400)
    high = modelruns.run_model(binary, strong, 0, "hold", ["continuous_charge_c"], hold_v=7.0, hold_cycles=400)
    assert high["continuous_charge_c"] > 1.2 * low["continuous_charge_c"]


def test_regulated_share_and_threshold(binary, tmp_path):
    params = linear_params()
    path = modelruns.write_parameters(tmp_path / "linear.params", params)
    figures = modelruns.run_model(binary, path, 2, "regulated", ["vout_mean_v", "enabled_share"], trim=8,
                                  run_us=40, window_us=20)
    threshold = params["reference_v"] / params["tap_ratio_8"]
    held = reference_held_charge(params, 10e-12, 60e-12, threshold)
    demand = (100e-6 + threshold / params["divider_resistance_ohm"]) / 20e6
    assert abs(figures["vout_mean_v"] - threshold) < 0.15
    assert figures["enabled_share"] == pytest.approx(demand / held, rel=0.05)


def test_trim_moves_the_output(binary, tmp_path):
    path = modelruns.write_parameters(tmp_path / "linear.params", linear_params())
    low = modelruns.run_model(binary, path, 1, "regulated", ["vout_mean_v"], trim=0, run_us=40, window_us=10)
    high = modelruns.run_model(binary, path, 1, "regulated", ["vout_mean_v"], trim=15, run_us=40, window_us=10)
    # OUT regulates near REF / tap, and the tap falls as TRIM rises
    assert high["vout_mean_v"] - low["vout_mean_v"] == pytest.approx(1.2 / 0.165 - 1.2 / 0.18, abs=0.1)


def test_output_droops_into_its_capacitor_pair(binary, tmp_path):
    # no pulse (REF far below the tap), no host load: OUT falls through the divider and the pair's
    # midpoint resistors into the load, the pair and the parasitic
    params = linear_params() | {"rest_out_v": 6.5, "midpoint_resistance_ohm": 5e6, "output_capacitor_f": 20e-12,
                                "output_parasitic_f": 1e-12}
    path = modelruns.write_parameters(tmp_path / "droop.params", params)
    figures = modelruns.run_model(binary, path, 0, "regulated", ["ripple_v"], load_a=0.0, ref_v=0.1, run_us=3.0,
                                  window_us=2.0, enable_ns=500.0)
    ohm = 1 / (1 / params["divider_resistance_ohm"] + 1 / (2 * params["midpoint_resistance_ohm"]))
    tau_s = ohm * (100e-12 + 20e-12 + 1e-12)
    expected = 6.5 * (math.exp(-1e-6 / tau_s) - math.exp(-3e-6 / tau_s))
    assert figures["ripple_v"] == pytest.approx(expected, rel=0.02)


# broken parameter files
def test_missing_file_stops(binary, tmp_path):
    with pytest.raises(BenchError, match="cannot open"):
        modelruns.run_model(binary, tmp_path / "none.params", 0, "hold", ["continuous_charge_c"], hold_v=7.0)


def test_missing_parameter_stops(binary, tmp_path):
    params = linear_params()
    del params["charge_odd_lo_3_2_1"]
    path = modelruns.write_parameters(tmp_path / "short.params", params)
    with pytest.raises(BenchError, match="lacks charge_odd_lo_3_2_1"):
        modelruns.run_model(binary, path, 0, "hold", ["continuous_charge_c"], hold_v=7.0)


def test_garbled_line_stops(binary, tmp_path):
    path = modelruns.write_parameters(tmp_path / "garbled.params", linear_params())
    path.write_text(path.read_text() + "supply_v 1.8 volts\n")
    with pytest.raises(BenchError, match="not a name and a number"):
        modelruns.run_model(binary, path, 0, "hold", ["continuous_charge_c"], hold_v=7.0)


def test_repeated_name_stops(binary, tmp_path):
    path = modelruns.write_parameters(tmp_path / "twice.params", linear_params())
    path.write_text(path.read_text() + "supply_v 1.9\n")
    with pytest.raises(BenchError, match="sets supply_v again"):
        modelruns.run_model(binary, path, 0, "hold", ["continuous_charge_c"], hold_v=7.0)
    with pytest.raises(BenchError, match="sets supply_v again"):
        modelruns.read_parameters(path)


def test_reader_refuses_garbled_number(tmp_path):
    path = tmp_path / "bad.params"
    path.write_text("supply_v 1.8\nstage_count six\n")
    with pytest.raises(BenchError, match="not a number"):
        modelruns.read_parameters(path)


# block-run measurements
def test_phase_timing():
    # PHA high 22 ns from 6 ns after each falling clock edge at 35 ns + k 50 ns
    time = np.arange(0, 2e-6, 0.1e-9)
    since = (time - 35e-9 - 6e-9) % 50e-9
    plot = {"time": time, "v(pha)": np.where((time > 41e-9) & (since < 22e-9), 1.8, 0.0)}
    on, delay = slices.phase_timing(plot, 1.8)
    assert on == pytest.approx(22e-9, abs=0.3e-9)
    assert delay == pytest.approx(6e-9, abs=0.3e-9)


def test_phase_timing_refuses_a_stopped_clock():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(BenchError, match="fewer than ten"):
        slices.phase_timing({"time": time, "v(pha)": np.zeros_like(time)}, 1.8)


def test_slice_charges_by_step():
    # every probe carries a charge a cycle set by its step, so each row must find its own
    table = slices.steps(1.8)
    stop = slices.step_end(len(table) - 1)
    time = np.arange(0, stop + 1e-9, 1e-9)
    index = np.searchsorted([slices.step_end(k) for k in range(len(table))], time)
    index = np.minimum(index, len(table) - 1)
    plot = {"time": time}
    for scale, probe in enumerate(("vbc", "vcd", "vout", "vin"), 1):
        plot[f"i({probe})"] = scale * 1e-12 * (index + 1) / slices.PERIOD_S
        plot[f"i({probe}_lo)"] = -plot[f"i({probe})"]
    rows = slices.charges(plot, table)
    assert rows[3]["even"] == pytest.approx(4e-12, rel=1e-3)
    assert rows[3]["output"] == pytest.approx(12e-12, rel=1e-3)
    assert rows[7]["odd_lo"] == pytest.approx(-16e-12, rel=1e-3)
    names = slices.table(rows, 2)
    assert names["charge_even_hi_2_0_3"] == pytest.approx(4e-12, rel=1e-3)
    assert names["charge_input_hi_2_1"] == pytest.approx(8e-12, rel=1e-3)
    assert names["charge_odd_lo_2_1_3"] == pytest.approx(-16e-12, rel=1e-3)


def test_grid_levels():
    grid = slices.grid(1.8)
    assert grid["level_v_even_1"] == pytest.approx(slices.LEVELS_V[1])
    # the odd switch's lower node sits one rise above, a supply less the mean on-drop
    assert grid["level_v_odd_0"] == pytest.approx(slices.LEVELS_V[0] + 1.8 - np.mean(slices.ON_V))
    assert [grid[f"on_v_{index}"] for index in range(4)] == slices.ON_V


def test_drawn_loads():
    loads = slices.drawn_loads((CASES / "model_switch_loads.spice").read_text(), "3")
    # to its own nodes by name, the rest to VSS; between two of its own nodes is left out
    assert loads == pytest.approx({("gt", "hi"): 6e-15, ("gt", "vss"): 4e-15, ("gt", "lo"): 2e-15,
                                   ("d", "vss"): 5e-15, ("well", "hi"): 4e-15})
    with pytest.raises(BenchError, match="lacks filkor_pump"):
        slices.drawn_loads("* nothing\n", "3")


def test_pulse_charges_by_cycle():
    # a 10 ns rectangle in the first half of each cycle, its charge set per cycle
    period, first = modelruns.PERIOD_S, modelruns.FIRST_FALL_S
    cycles = modelruns.SETTLE_CYCLES + modelruns.MEASURED_CYCLES + modelruns.STOPPED_CYCLES + 1
    charges = [10e-12 + 1e-12 * index for index in range(cycles)]
    stopped = range(modelruns.SETTLE_CYCLES + modelruns.MEASURED_CYCLES, cycles - 1)
    time = np.arange(0, first + cycles * period + 1e-9, 0.1e-9)
    probe = np.zeros_like(time)
    for index, charge in enumerate(charges):
        inside = (time >= first + index * period + 2e-9) & (time < first + index * period + 12e-9)
        probe[inside] = 0.0 if index in stopped else charge / 10e-9
    result = modelruns.pulse_charges(time, probe, modelruns.SETTLE_CYCLES)
    measured = charges[modelruns.SETTLE_CYCLES:modelruns.SETTLE_CYCLES + modelruns.MEASURED_CYCLES]
    assert result["continuous_c"] == pytest.approx(np.mean(measured), rel=0.01)
    assert result["first_c"] == pytest.approx(charges[-1], rel=0.01)
    assert result["earlier_c"] < result["continuous_c"]


def test_pulse_charges_refuses_short_run():
    time = np.linspace(0, 200e-9, 100)
    with pytest.raises(Exception, match="outside the run"):
        modelruns.pulse_charges(time, np.zeros_like(time), modelruns.SETTLE_CYCLES)


def test_node_parasitics():
    totals = modelruns.node_parasitics((CASES / "model_pump_parasitics.spice").read_text())
    # its own phase and midpoint are left out
    assert totals["n1"] == pytest.approx(100e-15)
    assert totals["n2"] == pytest.approx(50e-15)
    assert totals["n3"] == pytest.approx(10e-15)
    assert totals["n4"] == pytest.approx(70e-15)
    assert totals["n6"] == pytest.approx(12e-15)
    assert modelruns.node_output((CASES / "model_pump_parasitics.spice").read_text()) == pytest.approx(15e-15)


def test_node_parasitics_needs_the_pump():
    with pytest.raises(BenchError, match="lacks filkor_pump"):
        modelruns.node_parasitics("* no pump here\n")


def test_printed_figures():
    assert modelruns.printed("a = 1.5\nb = 2e-3\n", ["a", "b"], "case") == {"a": 1.5, "b": 2e-3}
    with pytest.raises(BenchError, match="printed b 0 times"):
        modelruns.printed("a = 1.5\n", ["a", "b"], "case")
    with pytest.raises(BenchError, match="not a number"):
        modelruns.printed("a = x1\n", ["a"], "case")


# 200 uA start from the transistors' own line
def test_heavy_guess_on_a_known_line():
    # charge falls 2 pC a volt from 15 pC at 7.0 V; at 100 uA with 2 MOhm it meets 5.26 pC near 11.87 V
    slope, divider = -2e-12, 2e6

    def meets(load):
        return (15e-12 - slope * 7.0 - load / 20e6) / (1 / (divider * 20e6) - slope)

    level_100 = meets(100e-6)
    assert model_agreement.heavy_guess(level_100, 15e-12, divider) == pytest.approx(meets(200e-6), abs=1e-6)
    assert model_agreement.heavy_guess(level_100, 15e-12, divider) < level_100 - 2.0


# order of the codes by enabled share
def test_order_misses_both_ways():
    transistors = {0: 0.30, 1: 0.35, 2: 0.36, 3: 0.40}
    assert regulation.order_misses(transistors, {0: 0.31, 1: 0.34, 2: 0.35, 3: 0.41}) == []
    # 0 and 3 swapped on the model: every pair with either of them is out of order
    assert sorted(regulation.order_misses(transistors, {0: 0.41, 1: 0.34, 2: 0.35, 3: 0.31})) == [
        (0, 1), (0, 2), (0, 3), (1, 3), (2, 3)]


def test_order_within_two_percent_is_no_miss():
    transistors = {0: 0.350, 1: 0.355}
    assert regulation.order_misses(transistors, {0: 0.36, 1: 0.35}) == []
    assert regulation.order_misses({0: 0.355, 1: 0.350}, {0: 0.35, 1: 0.36}) == []


def test_first_guess_from_own_charge():
    params = {"node_capacitance_f_2": 20e-12, "node_parasitic_f_2": 0.0, "divider_resistance_ohm": 2e6,
              "midpoint_resistance_ohm": 1e18}
    # 15 pC a cycle is 300 uA; 103.5 uA go to the load and divider, the rest across 15 kOhm
    assert model_agreement.first_guess(15e-12, params) == pytest.approx(7.0 + 196.5e-6 * 15e3, rel=1e-6)
    assert model_agreement.first_guess(30e-12, params) == model_agreement.GUESS_RANGE_V[1]
    assert model_agreement.first_guess(1e-12, params) == model_agreement.GUESS_RANGE_V[0]
    # at 200 uA the same charge leaves 96.5 uA across 15 kOhm
    assert model_agreement.first_guess(15e-12, params, 200e-6) == pytest.approx(7.0 + 96.5e-6 * 15e3, rel=1e-6)
    # OUT's capacitor pair on 5 MOhm midpoint resistors takes 0.7 uA more
    params["midpoint_resistance_ohm"] = 5e6
    assert model_agreement.first_guess(15e-12, params) == pytest.approx(7.0 + 195.8e-6 * 15e3, rel=1e-6)


def test_port_step_moves_decisions_only_by_rounding(binary, tmp_path):
    # the model's decisions read OUT brought to each event, so a port refreshed once a half cycle
    # gives the same regulation as one refreshed every nanosecond
    path = modelruns.write_parameters(tmp_path / "linear.params", linear_params())
    names = ["vout_mean_v", "enabled_share"]
    fine = modelruns.run_model(binary, path, 2, "regulated", names, trim=8, run_us=40, window_us=20)
    coarse = modelruns.run_model(binary, path, 2, "regulated", names, trim=8, run_us=40, window_us=20,
                                 filkor_out_step_ns=25)
    assert coarse["enabled_share"] == pytest.approx(fine["enabled_share"], abs=2 / 400)
    assert coarse["vout_mean_v"] == pytest.approx(fine["vout_mean_v"], abs=0.03)


def test_port_step_must_be_positive(binary, tmp_path):
    path = modelruns.write_parameters(tmp_path / "linear.params", linear_params())
    with pytest.raises(BenchError):
        modelruns.run_model(binary, path, 2, "hold", ["continuous_charge_c"], hold_v=7.0, filkor_out_step_ns=0)


@pytest.fixture(scope="module")
def calibration_binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    sources = [ROOT / "model" / "filkor_model.sv", ROOT / "model" / "bench_clock.sv", ROOT / "rtl" / "filkor_cal.sv",
               ROOT / "model" / "tb_calibration.sv"]
    return modelruns.compile_sources(tmp_path_factory.mktemp("calibration") / "tb_calibration.vvp", sources)


def test_window_phases_match_later_windows(calibration_binary, tmp_path):
    # one run that counts four windows opened a cycle apart gives each later window's own count
    path = modelruns.write_parameters(tmp_path / "linear.params", linear_params())
    window = ["+code=1", "+sink", "+window_cycles=200"]
    names = ["enabled_cycles"] + [f"enabled_cycles_phase_{phase}" for phase in range(1, 4)]
    together = modelruns.printed(modelruns.run_vvp(calibration_binary, path, window + ["+settle_cycles=300", "+phases=4"]),
                                 names, "the phased run")
    apart = [modelruns.printed(modelruns.run_vvp(calibration_binary, path, window + [f"+settle_cycles={300 + phase}"]),
                               ["enabled_cycles"], "a later window")["enabled_cycles"] for phase in range(4)]
    assert list(together.values()) == apart
    assert len(set(apart)) > 1 or apart[0] > 0


def test_window_phases_must_be_positive(calibration_binary, tmp_path):
    path = modelruns.write_parameters(tmp_path / "linear.params", linear_params())
    with pytest.raises(BenchError):
        modelruns.run_vvp(calibration_binary, path, ["+code=1", "+sink", "+window_cycles=20", "+settle_cycles=10",
                                                     "+phases=0"])


def test_slice_reads_the_clock_generator_alone(tmp_path):
    netlist = ("* cells\n.subckt filkor_pump A B\nR1 A B 1k\n.ends filkor_pump\n"
               ".subckt filkor_clkgen VDD VSS CLK\nR2 CLK VSS 2k\n.ends filkor_clkgen\n"
               ".subckt filkor_divider OUT FB\nR3 OUT FB 3k\n.ends filkor_divider\n")
    text = slices.clock_generator({"folder": tmp_path}, netlist).read_text()
    assert "R2 CLK VSS 2k" in text and ".ends filkor_clkgen" in text
    assert "R1" not in text and "R3" not in text
    with pytest.raises(BenchError):
        slices.clock_generator({"folder": tmp_path}, netlist.replace("filkor_clkgen", "other"))

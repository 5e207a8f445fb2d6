import math
import shutil
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import modelruns  # noqa: E402
from modelruns import BenchError  # noqa: E402

TYPICAL = CASES / "model_typical.params"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    return modelruns.compile_model(tmp_path_factory.mktemp("model"))


def expected_charge(params, code, out_v):
    stage_f = params["stage_capacitance_f"] + params["stage_parasitic_f"]
    open_v = params["supply_v"] + params["stage_count"] * params[f"effective_step_v_{code}"]
    return (open_v - out_v) / (params["stage_count"] / stage_f
                               + params[f"effective_series_loss_ohm_{code}"] * params["clock_frequency_hz"])


# model against its own equations
@pytest.mark.parametrize("code", [0, 3])
def test_held_pulse_charge(binary, code):
    params = modelruns.read_parameters(TYPICAL)
    figures = modelruns.run_model(binary, TYPICAL, code, "hold", ["continuous_charge_c", "first_charge_c"], hold_v=7.0)
    assert figures["continuous_charge_c"] == pytest.approx(expected_charge(params, code, 7.0), rel=1e-3)
    assert figures["first_charge_c"] / figures["continuous_charge_c"] == pytest.approx(
        params[f"first_pulse_ratio_{code}"], rel=1e-3)


def test_unregulated_output(binary):
    # every cycle pumps, so q(V) f = load + V / R_divider
    params = modelruns.read_parameters(TYPICAL)
    level = 9.0
    for _ in range(50):
        demand = params["load_a"] + level / params["divider_resistance_ohm"]
        slope = expected_charge(params, 1, level) - expected_charge(params, 1, level + 1)
        level += (expected_charge(params, 1, level) - demand / params["clock_frequency_hz"]) / slope
    figures = modelruns.run_model(binary, TYPICAL, 1, "unregulated", ["vout_mean_v", "enabled_share"],
                                  run_us=30, window_us=5)
    assert figures["vout_mean_v"] == pytest.approx(level, abs=0.02)
    assert figures["enabled_share"] == 1.0


@pytest.mark.parametrize("load_a", [50e-6, 200e-6])
def test_regulated_share_and_threshold(binary, load_a):
    params = modelruns.read_parameters(TYPICAL)
    threshold = (params["reference_v"] + params["comparator_offset_v"]) / params["divider_ratio"]
    figures = modelruns.run_model(binary, TYPICAL, 2, "regulated", ["vout_mean_v", "enabled_share", "pulse_charge_c"],
                                  run_us=15, window_us=10, load_a=load_a, start_v=7.0)
    demand = (load_a + threshold / params["divider_resistance_ohm"]) / params["clock_frequency_hz"]
    assert figures["enabled_share"] == pytest.approx(demand / figures["pulse_charge_c"], rel=0.03)
    assert abs(figures["vout_mean_v"] - threshold) < 0.15


def test_offset_moves_the_output_up(binary, tmp_path):
    params = modelruns.read_parameters(TYPICAL)
    params["comparator_offset_v"] = 0.012
    shifted = modelruns.write_parameters(tmp_path / "offset.params", params)
    base = modelruns.run_model(binary, TYPICAL, 2, "regulated", ["vout_mean_v"], run_us=15, window_us=10, start_v=7.0)
    moved = modelruns.run_model(binary, shifted, 2, "regulated", ["vout_mean_v"], run_us=15, window_us=10, start_v=7.0)
    assert moved["vout_mean_v"] - base["vout_mean_v"] == pytest.approx(0.012 / params["divider_ratio"], abs=0.02)


# broken parameter files
def test_missing_file_stops(binary, tmp_path):
    with pytest.raises(BenchError, match="cannot open"):
        modelruns.run_model(binary, tmp_path / "none.params", 0, "hold", ["continuous_charge_c"], hold_v=7.0)


def test_missing_name_stops(binary, tmp_path):
    path = tmp_path / "short.params"
    path.write_text("\n".join(line for line in TYPICAL.read_text().splitlines() if not line.startswith("load_a")))
    with pytest.raises(BenchError, match="lacks load_a"):
        modelruns.run_model(binary, path, 0, "hold", ["continuous_charge_c"], hold_v=7.0)


def test_garbled_line_stops(binary, tmp_path):
    path = tmp_path / "garbled.params"
    path.write_text(TYPICAL.read_text().replace("divider_ratio 0.1714", "divider_ratio 0.1714 V"))
    with pytest.raises(BenchError, match="not a name and a number"):
        modelruns.run_model(binary, path, 0, "hold", ["continuous_charge_c"], hold_v=7.0)


def test_unknown_name_stops(binary, tmp_path):
    path = tmp_path / "unknown.params"
    path.write_text(TYPICAL.read_text() + "stage_capacitanse_f 20e-12\n")
    with pytest.raises(BenchError, match="unknown parameter"):
        modelruns.run_model(binary, path, 0, "hold", ["continuous_charge_c"], hold_v=7.0)


def test_writer_refuses_missing_names(tmp_path):
    params = modelruns.read_parameters(TYPICAL)
    del params["effective_step_v_2"]
    with pytest.raises(BenchError, match="effective_step_v_2"):
        modelruns.write_parameters(tmp_path / "x.params", params)


# block-run measurements
def test_fit_recovers_step_and_loss():
    vdd, stage_f = 1.8, 20.1e-12
    step, loss = 1.55, 4000.0
    total = 6 / (20e6 * stage_f) + loss
    charge = {level: {"continuous_c": (vdd + 6 * step - level) / (20e6 * total), "first_c": 0.0} for level in (6.5, 7.5)}
    for level in charge:
        charge[level]["first_c"] = 0.95 * charge[level]["continuous_c"]
    fit = modelruns.fit_code(charge[6.5], charge[7.5], (6.5, 7.5), vdd, stage_f)
    assert fit["effective_step_v"] == pytest.approx(step, rel=1e-9)
    assert fit["effective_series_loss_ohm"] == pytest.approx(loss, rel=1e-6)
    assert fit["first_pulse_ratio"] == pytest.approx(0.95)


def test_fit_refuses_charge_rising_with_output():
    low, high = {"continuous_c": 12e-12, "first_c": 12e-12}, {"continuous_c": 14e-12, "first_c": 14e-12}
    with pytest.raises(BenchError, match="must fall"):
        modelruns.fit_code(low, high, (6.5, 7.5), 1.8, 20e-12)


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


# code orders
def test_code_order_both_ways():
    assert modelruns.code_order({0: 1.0, 1: 2.0, 2: 3.0, 3: 4.0}) == [3, 2, 1, 0]
    assert modelruns.code_order({0: 4.0, 1: 3.0, 2: 2.0, 3: 1.0}) == [0, 1, 2, 3]


def test_orders_within_two_percent_agree():
    transistors = {0: 13.0, 1: 14.0, 2: 14.2, 3: 14.1}
    model = {0: 13.0, 1: 14.0, 2: 14.1, 3: 14.2}
    assert modelruns.orders_agree(transistors, model)
    assert modelruns.orders_agree(model, transistors)


def test_orders_far_apart_disagree():
    # a model that only sees the leak prefers the smallest bank
    transistors = {0: 13.0, 1: 14.0, 2: 14.6, 3: 15.3}
    model = {0: 15.3, 1: 14.6, 2: 14.0, 3: 13.0}
    assert not modelruns.orders_agree(transistors, model)
    assert not modelruns.orders_agree(model, transistors)

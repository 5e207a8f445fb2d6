import numpy as np
import pytest

from conftest import CASES
from measure import rawfile, waves

LOW, HIGH = 0.54, 1.26


def _case(run_ngspice):
    folder = run_ngspice((CASES / "pump_on.sp").read_text(), "set filetype=binary\nrun\nwrite case.raw v(pump_on)")
    plot = rawfile.last_plot(folder / "case.raw")
    return plot["time"], plot["v(pump_on)"]


def test_case_pulses(run_ngspice):
    # rising edges at 0.3 + 0.15 k us, falling ones 41 ns later; the glitch at 1.0 us stays below HIGH
    time, values = _case(run_ngspice)
    edges = waves.rising_edges(time, values, LOW, HIGH, 0.32e-6, 1.8e-6)
    assert len(edges) == 9
    assert edges[0] == pytest.approx(0.4505e-6, abs=2e-9)
    assert edges[-1] == pytest.approx(1.6505e-6, abs=2e-9)
    assert np.diff(edges) == pytest.approx(np.full(8, 0.15e-6), abs=2e-9)


def test_falling_edges_are_not_counted(run_ngspice):
    # the same window holds 10 falling edges, one of them at 0.3415 us
    time, values = _case(run_ngspice)
    assert len(waves.rising_edges(time, values, LOW, HIGH, 0.32e-6, 1.8e-6)) == 9
    assert len(waves.rising_edges(time, -values + 1.8, LOW, HIGH, 0.32e-6, 1.8e-6)) == 10


def test_window_ends():
    # an edge at the window's start counts, one at its stop does not
    time = np.array([0, 1e-6, 1.001e-6, 2e-6, 2.001e-6, 3e-6, 3.001e-6, 4e-6])
    values = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    assert waves.rising_edges(time, values, LOW, HIGH, 1.0005e-6, 3.0005e-6) == pytest.approx([1.0005e-6])
    assert waves.rising_edges(time, values, LOW, HIGH, 0, 4e-6) == pytest.approx([1.0005e-6, 3.0005e-6])


def test_slow_edge_is_one_edge():
    # a rise that dwells between the thresholds, with a dip that does not reach LOW, is one edge,
    # taken where it last crosses halfway
    time = np.arange(8) * 1e-6
    values = np.array([0, 0.8, 1.0, 0.7, 1.0, 1.8, 1.8, 0])
    edges = waves.rising_edges(time, values, LOW, HIGH, 0, 7e-6)
    assert edges == pytest.approx([3.6667e-6], abs=1e-10)


def test_garbled_pulses_fail():
    time = np.linspace(0, 1e-6, 11)
    values = np.where(np.arange(11) % 2, 1.8, 0.0)
    with pytest.raises(waves.MeasureError):
        waves.rising_edges(time, np.full(11, 1.8), LOW, HIGH, 0, 1e-6)
    with pytest.raises(waves.MeasureError):
        waves.rising_edges(time, np.full(11, 0.9), LOW, HIGH, 0, 1e-6)
    garbled = values.copy()
    garbled[4] = np.nan
    with pytest.raises(waves.MeasureError):
        waves.rising_edges(time, garbled, LOW, HIGH, 0, 1e-6)
    with pytest.raises(waves.MeasureError):
        waves.rising_edges(time, values[:-1], LOW, HIGH, 0, 1e-6)
    with pytest.raises(waves.MeasureError):
        waves.rising_edges(time, values, LOW, HIGH, 0, 2e-6)
    with pytest.raises(waves.MeasureError):
        waves.rising_edges(time, values, HIGH, LOW, 0, 1e-6)


def test_missing_pump_on_fails(run_ngspice):
    folder = run_ngspice((CASES / "pump_on.sp").read_text(), "run\nwrite case.raw v(a)")
    plot = rawfile.last_plot(folder / "case.raw")
    with pytest.raises(KeyError):
        plot["v(pump_on)"]


@pytest.mark.parametrize("counts, judged", [
    ({0: 100, 1: 105, 2: 106, 3: 130}, [0, 1, 3]),
    ({0: 130, 1: 106, 2: 105, 3: 100}, [2, 3]),
    ({0: 52, 1: 40, 2: 41, 3: 40}, [1, 2, 3]),
])
def test_fewest_cycles(counts, judged):
    assert waves.fewest_cycles(counts, 3) == judged


def test_fewest_cycles_garbled():
    with pytest.raises(waves.MeasureError):
        waves.fewest_cycles({0: 10, 1: 12}, 3)
    with pytest.raises(waves.MeasureError):
        waves.fewest_cycles({0: 0, 1: 12, 3: 14}, 3)
    with pytest.raises(waves.MeasureError):
        waves.fewest_cycles({0: 10.5, 3: 12}, 3)


@pytest.mark.parametrize("values, worst", [([6.9, 7.05], 6.9), ([7.05, 6.9], 6.9), ([7.12, 6.95], 7.12),
                                           ([6.95, 7.12], 7.12)])
def test_farthest(values, worst):
    assert waves.farthest(values, 7.0) == worst


def test_drift_of_a_ramp_under_ripple():
    # 12 mV/us under a 100 mV sawtooth of 47 ns, which does not fit the window a whole number of times
    time = np.linspace(0, 4e-6, 40001)
    ripple = 0.1 * ((time / 47e-9) % 1)
    assert waves.drift(time, 7.0 + 12e3 * time + ripple, 2e-6, 4e-6) == pytest.approx(12e3, abs=0.5e3)
    assert waves.drift(time, 7.0 - 12e3 * time + ripple, 2e-6, 4e-6) == pytest.approx(-12e3, abs=0.5e3)
    assert abs(waves.drift(time, 7.0 + ripple, 2e-6, 4e-6)) < 0.5e3


def test_drift_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(waves.MeasureError):
        waves.drift(time, time, 0.5e-6, 2e-6)


# enabled cycles: the gate high over whole clock cycles, sampled at the clock's rising edges
def _gate_case(cycles, total=12, period=50e-9):
    time = np.linspace(0, total * period, total * 500 + 1)
    clock = np.where((time % period) >= period / 2, 0.0, 1.8)
    clock[time < period / 4] = 0.0
    gate = np.zeros_like(time)
    for cycle in cycles:
        # high from a falling clock edge to the next one, as PUMP_ON is
        gate[(time >= cycle * period + period / 2) & (time < (cycle + 1) * period + period / 2)] = 1.8
    return time, gate, clock


def test_enabled_cycles_counts_every_cycle_of_a_burst():
    time, gate, clock = _gate_case([2, 3, 4, 7])
    assert waves.enabled_cycles(time, gate, clock, LOW, HIGH, 0, 12 * 50e-9) == 4
    assert len(waves.rising_edges(time, gate, LOW, HIGH, 0, 12 * 50e-9)) == 2


def test_enabled_cycles_in_the_window():
    time, gate, clock = _gate_case([1, 5, 6, 9, 10])
    assert waves.enabled_cycles(time, gate, clock, LOW, HIGH, 5 * 50e-9, 9 * 50e-9) == 2
    assert waves.enabled_cycles(time, 1.8 - gate, clock, LOW, HIGH, 5 * 50e-9, 9 * 50e-9) == 2


def test_enabled_cycles_gate_caught_between_fails():
    time, gate, clock = _gate_case([3])
    gate[(time > 3.9 * 50e-9) & (time < 4.1 * 50e-9)] = 0.9
    with pytest.raises(waves.MeasureError):
        waves.enabled_cycles(time, gate, clock, LOW, HIGH, 0, 12 * 50e-9)
    with pytest.raises(waves.MeasureError):
        waves.enabled_cycles(time, gate[:-1], clock, LOW, HIGH, 0, 12 * 50e-9)

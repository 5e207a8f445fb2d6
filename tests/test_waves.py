import math

import numpy as np
import pytest

from measure import waves


def test_mean_and_ripple_of_a_sine():
    time = np.linspace(0, 10e-6, 20001)
    values = 7.0 + 0.1 * np.sin(2 * np.pi * 1e6 * time)
    assert waves.window_mean(time, values, 2e-6, 9e-6) == pytest.approx(7.0, abs=1e-4)
    assert waves.window_peak_to_peak(time, values, 2e-6, 9e-6) == pytest.approx(0.2, abs=1e-3)


def test_mean_is_time_weighted():
    # 1 V for 1 us then 3 V for 3 us, sampled unevenly
    time = np.array([0, 1e-6, 1e-6 + 1e-12, 2e-6, 4e-6])
    values = np.array([1, 1, 3, 3, 3])
    assert waves.window_mean(time, values, 0, 4e-6) == pytest.approx(2.5, abs=1e-3)


def test_settling_of_an_exponential():
    tau, enable, width, target, band = 1e-6, 1e-6, 1e-6, 7.0, 0.14
    time = np.linspace(0, 20e-6, 200001)
    values = np.where(time < enable, 0.0, target * (1 - np.exp(-(time - enable) / tau)))
    # trailing mean at end T: 7 - 7 tau (exp(-(T-w-e)/tau) - exp(-(T-e)/tau)) / w
    expected = enable + width + tau * math.log(target * tau * (1 - math.exp(-width / tau)) / (band * width))
    found = waves.settling_time(time, values, enable, target, band, width)
    assert found == pytest.approx(expected - enable, rel=1e-3)


def test_settling_takes_the_last_exit():
    time = np.linspace(0, 10e-6, 10001)
    values = np.full_like(time, 7.0)
    values[(time > 5e-6) & (time < 6e-6)] = 8.0  # a 1 us excursion lifts the window mean far out
    found = waves.settling_time(time, values, 0.0, 7.0, 0.14, 1e-6)
    assert found > 6e-6
    assert found < 7.1e-6


def test_settling_none_when_never_in_band():
    time = np.linspace(0, 10e-6, 1001)
    assert waves.settling_time(time, np.full_like(time, 6.5), 0.0, 7.0, 0.14, 1e-6) is None


def test_supply_power_sign():
    time = np.linspace(0, 1e-6, 101)
    voltage = np.full_like(time, 1.8)
    sourcing = np.full_like(time, -1e-3)
    assert waves.supply_power(time, voltage, sourcing, 0, 1e-6) == pytest.approx(1.8e-3)
    assert waves.supply_power(time, voltage, -sourcing, 0, 1e-6) == pytest.approx(-1.8e-3)


def test_garbled_inputs_fail():
    with pytest.raises(waves.MeasureError):
        waves.window_mean([0, 1, 2], [1, 2], 0, 1)
    with pytest.raises(waves.MeasureError):
        waves.window_mean([0, 2, 1], [1, 2, 3], 0, 1)
    with pytest.raises(waves.MeasureError):
        waves.window_mean([0, 1, 2], [1, 2, 3], 0, 5)


def test_forward_charge_of_a_triangle():
    # 0 to 10 uA in 1 ns and back to 0 at 3 ns: 15 fC, peak at 1 ns
    charge, peak, when = waves.forward_charge([0, 1e-9, 3e-9], [0, 10e-6, 0], 0, 3e-9)
    assert charge == pytest.approx(15e-15, rel=1e-9)
    assert peak == pytest.approx(10e-6, rel=1e-9)
    assert when == pytest.approx(1e-9)


def test_reverse_current_does_not_count():
    # 1 uA forward for 1 ns, then 3 uA reverse for 2 ns
    time = np.array([0, 1e-9, 1e-9 + 1e-15, 3e-9])
    current = np.array([1e-6, 1e-6, -3e-6, -3e-6])
    assert waves.forward_charge(time, current, 0, 3e-9)[0] == pytest.approx(1e-15, rel=1e-6)
    assert waves.forward_charge(time, -current, 0, 3e-9)[0] == pytest.approx(6e-15, rel=1e-6)
    assert waves.forward_charge(time, -current, 0, 3e-9)[1] == pytest.approx(3e-6)


def test_segment_across_zero_counts_its_forward_part():
    # -1 to +3 over 1 s is forward for its last 0.75 s: 0.75 x 3 / 2
    assert waves.forward_charge([0, 1], [-1, 3], 0, 1)[0] == pytest.approx(1.125, rel=1e-12)
    assert waves.forward_charge([0, 1], [3, -1], 0, 1)[0] == pytest.approx(1.125, rel=1e-12)


def test_forward_charge_of_a_sine_within_a_window():
    # 5 uA at 10 MHz: each positive half-cycle holds 2 x 5 uA / (2 pi 10 MHz); the window takes three
    time = np.linspace(0, 1e-6, 100001)
    current = 5e-6 * np.sin(2 * np.pi * 10e6 * time)
    charge, peak, when = waves.forward_charge(time, current, 0.2e-6, 0.5e-6)
    assert charge == pytest.approx(3 * 2 * 5e-6 / (2 * np.pi * 10e6), rel=1e-6)
    assert peak == pytest.approx(5e-6, rel=1e-6)
    assert when == pytest.approx(0.225e-6, abs=1e-11)


def test_no_forward_current_has_no_charge():
    assert waves.forward_charge([0, 1e-9, 2e-9], [-1e-12, -2e-6, 0], 0, 2e-9)[:2] == (0.0, 0.0)


def test_garbled_currents_fail():
    with pytest.raises(waves.MeasureError):
        waves.forward_charge([0, 1e-9, 2e-9], [0, float("nan"), 0], 0, 2e-9)
    with pytest.raises(waves.MeasureError):
        waves.forward_charge([0, 1e-9], [0, 1e-6, 0], 0, 1e-9)
    with pytest.raises(waves.MeasureError):
        waves.forward_charge([0, 2e-9, 1e-9], [0, 1e-6, 0], 0, 1e-9)
    with pytest.raises(waves.MeasureError):
        waves.forward_charge([0, 1e-9, 2e-9], [0, 1e-6, 0], 0, 3e-9)


def test_dip_end_takes_the_last_dip():
    time = np.arange(10.0)
    values = np.array([0, -0.5, 0, 0, -0.8, -0.4, 0, -0.1, 0, 0])
    assert waves.dip_end(time, values, -0.3, 0) == 6
    assert waves.dip_end(time, values, -0.6, 0) == 5
    # dips before start do not count
    assert waves.dip_end(time, values, -0.6, 5) == 5
    assert waves.dip_end(time, values, -0.3, 7) == 7


def test_dip_end_none_while_still_below():
    time = np.arange(5.0)
    assert waves.dip_end(time, [0, -0.5, 0, -0.4, -0.4], -0.3, 0) is None


def test_dip_end_garbled_fails():
    with pytest.raises(waves.MeasureError):
        waves.dip_end([0, 1, 2], [0, -1], -0.3, 0)
    with pytest.raises(waves.MeasureError):
        waves.dip_end([0, 1, 2], [0, -1, 0], -0.3, 5)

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

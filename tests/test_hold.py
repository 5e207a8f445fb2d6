import pytest

from conftest import run_paused
from benches import pumpbench


def _run(tmp_path, hold, stop_s=20e-6):
    return run_paused(tmp_path, "hold_rc.sp", hold, stop_s, "v(out)")


def test_run_ends_once_held(tmp_path):
    # the 1 us trailing mean is 1 - 1.718 exp(-(t - 1 us) / tau), inside 2% from 5.45 us; the
    # third pause in the band, 0.25 us apart, is at 6.0 us
    assert _run(tmp_path, pumpbench.Hold("out", 1.0, 0.02, 1e-6, 2e-6)) == pytest.approx(6.0e-6, abs=0.02e-6)


def test_wider_band_ends_sooner(tmp_path):
    # inside 10% from 3.84 us, so the run ends at 4.5 us
    assert _run(tmp_path, pumpbench.Hold("out", 1.0, 0.10, 1e-6, 2e-6)) == pytest.approx(4.5e-6, abs=0.02e-6)


def test_run_never_held_goes_to_the_end(tmp_path):
    # a target the output never reaches leaves the run whole
    assert _run(tmp_path, pumpbench.Hold("out", 2.0, 0.02, 1e-6, 2e-6)) == pytest.approx(20e-6, abs=1e-9)


def test_unknown_node_fails(tmp_path):
    with pytest.raises(pumpbench.BenchError):
        _run(tmp_path, pumpbench.Hold("nowhere", 1.0, 0.02, 1e-6, 2e-6))

import pytest

from conftest import run_paused
from benches import pumpbench


def _run(tmp_path, dips, stop_s=4e-6):
    return run_paused(tmp_path, "dips_pwl.sp", dips, stop_s, "v(a) v(b)")


def test_run_ends_three_clear_windows_after_the_dip(tmp_path):
    # a's dip reaches into the window ending at 1.2 us; 1.3, 1.4 and 1.5 us end clear windows
    assert _run(tmp_path, pumpbench.Dips(["a", "b"], -0.3, 1e-6)) == pytest.approx(1.5e-6, abs=0.02e-6)


def test_longer_clear_time_sees_the_late_dip(tmp_path):
    # b's dip at 2.02 us falls in the window ending at 2.1 us; ten clear windows end at 3.1 us
    assert _run(tmp_path, pumpbench.Dips(["a", "b"], -0.3, 1e-6, count=10)) == pytest.approx(3.1e-6, abs=0.02e-6)


def test_order_of_nodes_does_not_matter(tmp_path):
    assert _run(tmp_path, pumpbench.Dips(["b", "a"], -0.3, 1e-6, count=10)) == pytest.approx(3.1e-6, abs=0.02e-6)


def test_run_still_dipping_goes_to_the_end(tmp_path):
    # b sits below -0.2 V from 0.5 us on
    assert _run(tmp_path, pumpbench.Dips(["a", "b"], -0.2, 1e-6)) == pytest.approx(4e-6, abs=1e-9)


def test_unknown_node_fails(tmp_path):
    with pytest.raises(pumpbench.BenchError):
        _run(tmp_path, pumpbench.Dips(["a", "nowhere"], -0.3, 1e-6))


def test_no_node_fails():
    with pytest.raises(pumpbench.BenchError):
        pumpbench.Dips([], -0.3, 1e-6)

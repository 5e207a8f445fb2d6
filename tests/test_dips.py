import shutil

import pytest

from conftest import CASES
from benches import pumpbench
from measure import rawfile


def _run(tmp_path, dips, stop_s=4e-6):
    """The case run as the benches run their decks, through pumpbench.run_ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    body = (CASES / "dips_pwl.sp").read_text().replace("\n.end\n", "\n")
    control = ["set filetype=binary"] + dips.control(f"tran 10n {stop_s:g}", stop_s) + ["write case.raw v(a) v(b)"]
    deck = tmp_path / "case.sp"
    deck.write_text(body + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    pumpbench.run_ngspice({"folder": tmp_path}, deck)
    return rawfile.last_plot(tmp_path / "case.raw")["time"][-1]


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

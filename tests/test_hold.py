import shutil

import pytest

from conftest import CASES
from benches import pumpbench
from measure import rawfile


def _run(tmp_path, hold, stop_s=20e-6):
    """The case run as the benches run their decks, through pumpbench.run_ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    body = (CASES / "hold_rc.sp").read_text().replace("\n.end\n", "\n")
    control = ["set filetype=binary"] + hold.control(f"tran 10n {stop_s:g}", stop_s) + ["write case.raw v(out)"]
    deck = tmp_path / "case.sp"
    deck.write_text(body + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    pumpbench.run_ngspice({"folder": tmp_path}, deck)
    return rawfile.last_plot(tmp_path / "case.raw")["time"][-1]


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

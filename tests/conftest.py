import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture
def run_ngspice(tmp_path):
    """Run a case deck with extra control lines and return the folder it ran in."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    def run(deck_text, control):
        deck = tmp_path / "case.sp"
        body = deck_text.replace("\n.end\n", "\n")
        deck.write_text(body + "\n.control\nset num_threads=1\n" + control + "\n.endc\n.end\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                                timeout=120)
        if result.returncode != 0:
            pytest.fail(f"ngspice failed: {result.stdout[-2000:]} {result.stderr[-2000:]}")
        return tmp_path

    return run


def run_paused(tmp_path, case, pauses, stop_s, vectors):
    """Run a case with a bench's pause lines (a Hold or Dips) as the benches run their decks, and
    return the time at which the run ended."""
    from benches import pumpbench
    from measure import rawfile

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    body = (CASES / case).read_text().replace("\n.end\n", "\n")
    control = ["set filetype=binary"] + pauses.control(f"tran 10n {stop_s:g}", stop_s) + [f"write case.raw {vectors}"]
    deck = tmp_path / "case.sp"
    deck.write_text(body + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    pumpbench.run_ngspice({"folder": tmp_path}, deck)
    return rawfile.last_plot(tmp_path / "case.raw")["time"][-1]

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

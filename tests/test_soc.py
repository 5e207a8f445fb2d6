import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import modelruns  # noqa: E402

CORNERS = ("tt", "slow", "fast")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    return modelruns.compile_sources(tmp_path_factory.mktemp("soc") / "tb_soc.vvp",
                                     [ROOT / "model" / "filkor_model.sv", ROOT / "model" / "tb_soc.sv"])


def run(binary, *plusargs):
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=ROOT, capture_output=True, text=True)
    return result.stdout + result.stderr


# the committed file of each corner, by module parameter at tt and by plusarg elsewhere
@pytest.mark.parametrize("corner", CORNERS)
def test_soc_bench_passes(binary, corner):
    plusargs = [] if corner == "tt" else [f"+filkor_params=model/params/filkor_{corner}.params"]
    text = run(binary, *plusargs)
    assert re.search(r"^tb_soc_failures = 0$", text, re.M), text


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_files_name_their_generator(corner):
    text = (ROOT / "model" / "params" / f"filkor_{corner}.params").read_text()
    assert "make model-params" in text.splitlines()[1]
    params = modelruns.read_parameters(ROOT / "model" / "params" / f"filkor_{corner}.params")
    assert len(params) > 300


def test_wrong_file_stops(binary):
    text = run(binary, "+filkor_params=model/params/filkor_nokit.params")
    assert "cannot open" in text
    assert "tb_soc_failures" not in text

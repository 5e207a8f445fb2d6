import numpy as np
import pytest

from conftest import CASES
from measure import rawfile


def _pwl(run_ngspice, filetype):
    folder = run_ngspice((CASES / "waves_pwl.sp").read_text(),
                         f"set filetype={filetype}\nrun\nwrite case.raw v(a) v(b)")
    return folder / "case.raw"


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_known_waveform(run_ngspice, filetype):
    plot = rawfile.last_plot(_pwl(run_ngspice, filetype))
    time = plot["time"]
    assert np.interp(1e-6, time, plot["v(a)"]) == pytest.approx(2.0, abs=1e-3)
    assert np.interp(1e-6, time, plot["v(b)"]) == pytest.approx(1.5, abs=1e-3)
    assert np.interp(2.5e-6, time, plot["v(b)"]) == pytest.approx(-0.75, abs=1e-3)
    assert time[-1] == pytest.approx(3e-6)


def test_truncated_binary_fails(run_ngspice, tmp_path):
    path = _pwl(run_ngspice, "binary")
    data = path.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-20])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_garbled_header_fails():
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(CASES / "garbled_header.txt")


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(empty)


def test_wrong_plot_fails(run_ngspice):
    with pytest.raises(rawfile.RawFileError):
        rawfile.last_plot(_pwl(run_ngspice, "binary"), "ac analysis")

import shutil
import subprocess

import pytest

from conftest import CASES
from benches import cal_logic
from benches.cal_logic import BenchError


def _log(name):
    return (CASES / name).read_text()


def test_passing_case_counts_zero():
    assert cal_logic.case_failures(_log("cal_case_pass.log"), "tie") == 0


def test_failing_case_counts_one():
    assert cal_logic.case_failures(_log("cal_case_fail.log"), "margin") == 1


def test_verdict_of_another_case_fails():
    with pytest.raises(BenchError, match="0 verdict lines"):
        cal_logic.case_failures(_log("cal_case_pass.log"), "margin")


def test_count_that_disagrees_with_verdict_fails():
    with pytest.raises(BenchError, match="says pass with failures = 1"):
        cal_logic.case_failures(_log("cal_case_disagrees.log"), "margin")


def test_missing_count_fails():
    with pytest.raises(BenchError, match="0 lines of failures"):
        cal_logic.case_failures(_log("cal_case_truncated.log"), "margin")


def test_unknown_outputs_read():
    assert cal_logic.figure(_log("cal_reset_unknown.log"), "unknown_outputs") == 3


def test_garbled_count_fails():
    with pytest.raises(BenchError, match="not a count"):
        cal_logic.figure(_log("cal_reset_garbled.log"), "unknown_outputs")


def test_runtime_error_under_zero_exit_fails():
    with pytest.raises(BenchError, match="VVP ERROR"):
        cal_logic.check_run(_log("cal_case_vvp_error.log"), 0, "case margin")


def test_nonzero_exit_fails():
    with pytest.raises(BenchError, match="exited with 1"):
        cal_logic.check_run(_log("cal_case_pass.log"), 1, "case tie")


def test_clean_run_passes():
    cal_logic.check_run(_log("cal_case_pass.log"), 0, "case tie")


def test_missing_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_DIR"):
        cal_logic.main()


def test_case_on_the_wrong_parameters_is_a_failure(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(cal_logic.MODEL), str(cal_logic.CLOCK), str(cal_logic.RTL),
                    str(cal_logic.TESTBENCH)], check=True)
    result = subprocess.run(["vvp", "-n", str(image), "+case=tie", f"+filkor_params={CASES / 'cal_margin.params'}"],
                            cwd=tmp_path, capture_output=True, text=True)
    cal_logic.check_run(result.stdout, result.returncode, "case tie")
    assert cal_logic.case_failures(result.stdout, "tie") == 1

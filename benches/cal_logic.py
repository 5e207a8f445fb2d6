#!/usr/bin/env python3
"""Filkor calibration logic in Icarus: the self-checking testbench on the model, case by case, and the reset test."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "filkor_cal.sv"
MODEL = ROOT / "model" / "filkor_model.sv"
CLOCK = ROOT / "model" / "bench_clock.sv"
TESTBENCH = ROOT / "tests" / "cal" / "tb_filkor_cal.sv"
RESET_TEST = ROOT / "tests" / "cal" / "tb_filkor_cal_reset.sv"
PARAMETERS = ROOT / "tests" / "cases"

# The model reads one parameter file at time 0, so each case is its own run.
CASES = [
    ("margin", "cal_margin.params"),
    ("tie", "cal_tie.params"),
    ("never_regulates", "cal_never.params"),
    ("all_fail", "cal_fail.params"),
    ("load_step", "cal_margin.params"),
    ("en_abort", "cal_margin.params"),
    ("reset_states", "cal_margin.params"),
    ("en_after_done", "cal_margin.params"),
]

# Icarus can report a runtime error and still exit with 0
RUN_ERROR = re.compile(r"^(VVP ERROR|ERROR|FATAL|Error)\b", re.M)


class BenchError(Exception):
    pass


def figure(text, name):
    """The one integer printed as 'name = N'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"the log has {len(found)} lines of {name}, not one")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} = {found[0]} is not a count")
    return int(found[0])


def case_failures(text, name):
    """Failures of one case run; its verdict line must agree with the count."""
    verdicts = re.findall(rf"^case {re.escape(name)}: (pass|FAIL)\b", text, re.M)
    if len(verdicts) != 1:
        raise BenchError(f"the log of case {name} has {len(verdicts)} verdict lines, not one")
    failures = figure(text, "failures")
    if failures != (verdicts[0] == "FAIL"):
        raise BenchError(f"case {name} says {verdicts[0]} with failures = {failures}")
    return failures


def check_run(text, status, what):
    if status != 0:
        raise BenchError(f"{what} exited with {status}")
    error = RUN_ERROR.search(text)
    if error:
        line = text[error.start():].splitlines()[0]
        raise BenchError(f"{what} reported an error: {line}")


def echo(text):
    """A run's log, marked so that its own figure lines are not read as the bench's."""
    for line in text.splitlines():
        print(line if line.startswith("#") else f"# {line}")


def run(command, log, folder):
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            errors="replace")
    pathlib.Path(log).write_text(result.stdout)
    return result.stdout, result.returncode


def compile_sources(sources, image, folder):
    text, status = run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], folder / f"{image.stem}_compile.log",
                       folder)
    if status != 0:
        echo(text)
        raise BenchError(f"iverilog failed on {', '.join(source.name for source in sources)}")


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise BenchError("SIGNOFF_DIR is unset") from error
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in (RTL, MODEL, CLOCK, TESTBENCH, RESET_TEST, *(PARAMETERS / file for _, file in CASES)):
        if not source.exists():
            raise BenchError(f"{source} is missing")

    testbench = folder / "cal_testbench.vvp"
    reset_test = folder / "cal_reset.vvp"
    compile_sources([MODEL, CLOCK, RTL, TESTBENCH], testbench, folder)
    compile_sources([CLOCK, RTL, RESET_TEST], reset_test, folder)

    failures = 0
    for name, parameters in CASES:
        text, status = run(["vvp", "-n", str(testbench), f"+case={name}", f"+filkor_params={PARAMETERS / parameters}"],
                           folder / f"case_{name}.log", folder)
        echo(text)
        check_run(text, status, f"case {name}")
        failures += case_failures(text, name)

    text, status = run(["vvp", "-n", str(reset_test)], folder / "reset.log", folder)
    echo(text)
    check_run(text, status, "the reset test")
    unknown_outputs = figure(text, "unknown_outputs")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"cal_logic failed: {error}", file=sys.stderr)
        sys.exit(1)

import pathlib

import pytest

from measure import flowreport

CASES = pathlib.Path(__file__).parent / "cases"


def test_route_counts_the_last_iteration():
    text = (CASES / "flow_route.log").read_text()
    assert flowreport.route_violations(text) == 2


def test_antenna_counts_nets_and_pins_of_the_last_check():
    text = (CASES / "flow_route.log").read_text()
    assert flowreport.antenna_violations(text) == 4


def test_slacks_keep_their_sign():
    figures = flowreport.slacks((CASES / "flow_timing.log").read_text())
    assert figures["setup"] == pytest.approx(17.4677)
    assert figures["hold"] == pytest.approx(-0.0312)


def test_missing_counts_fail():
    with pytest.raises(flowreport.ReportError):
        flowreport.route_violations("[INFO DRT-0180] Post processing.\n")
    with pytest.raises(flowreport.ReportError):
        flowreport.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")


def test_garbled_or_repeated_slack_fails():
    text = (CASES / "flow_timing.log").read_text()
    with pytest.raises(flowreport.ReportError):
        flowreport.slacks(text.replace("slack hold -0.0312", "slack hold nan-ish"))
    with pytest.raises(flowreport.ReportError):
        flowreport.slacks(text.replace("slack hold -0.0312", "slack hold nan"))
    with pytest.raises(flowreport.ReportError):
        flowreport.slacks(text + "slack setup 3.0\n")
    with pytest.raises(flowreport.ReportError):
        flowreport.slacks(text.replace("slack hold -0.0312\n", ""))


def test_untimed_paths_fail():
    text = (CASES / "flow_timing.log").read_text().replace("setup problems 0", "setup problems 2")
    with pytest.raises(flowreport.ReportError):
        flowreport.slacks(text)

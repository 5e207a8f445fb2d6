import numpy as np
import pytest

from conftest import CASES
from measure import rawfile, waves

LOW, HIGH = 0.54, 1.26
INPUTS_MV = [5, -5, 1.5, -0.8, -12, 8, 3.5]
DECISIONS = [1, 1, 0, 1, 0, None, 1]


def _case(run_ngspice):
    folder = run_ngspice((CASES / "comparator_decisions.sp").read_text(),
                         "set filetype=binary\nrun\nwrite case.raw v(fb) v(ref) v(strobe) v(clk) v(above)")
    plot = rawfile.last_plot(folder / "case.raw")
    return plot["time"], plot["v(fb)"], plot["v(ref)"], plot["v(strobe)"], plot["v(clk)"], plot["v(above)"]


def _decisions(run_ngspice):
    return waves.comparator_decisions(*_case(run_ngspice), LOW, HIGH, 0, 350e-9)


def test_case_inputs_and_reads(run_ngspice):
    # sampled at the strobe's rising edge, read at the following falling clock edge
    decisions = _decisions(run_ngspice)
    assert [d["strobe_s"] for d in decisions] == pytest.approx(20.25e-9 + 50e-9 * np.arange(7), abs=0.05e-9)
    assert [d["read_s"] for d in decisions] == pytest.approx(35.5e-9 + 50e-9 * np.arange(7), abs=0.05e-9)
    assert [d["input_v"] for d in decisions] == pytest.approx(np.array(INPUTS_MV) * 1e-3, abs=2e-6)
    assert [d["decision"] for d in decisions] == DECISIONS


def test_case_wrong_decisions(run_ngspice):
    # -5 mV read high, +1.5 mV read low and +8 mV read at 0.9 V; -0.8 mV read high lies within the margin
    decisions = _decisions(run_ngspice)
    count, worst = waves.wrong_decisions(decisions, 0, 1e-3)
    assert count == 3
    assert worst == pytest.approx(8e-3, abs=2e-6)
    # a margin half or twice as wide takes in -0.8 mV or leaves out +1.5 mV
    assert waves.wrong_decisions(decisions, 0, 0.5e-3)[0] == 4
    assert waves.wrong_decisions(decisions, 0, 2e-3)[0] == 2


def test_case_offset(run_ngspice):
    # less 2 mV the inputs are +3, -7, -0.5, -2.8, -14, +6 and +1.5 mV
    decisions = _decisions(run_ngspice)
    count, worst = waves.wrong_decisions(decisions, 2e-3, 1e-3)
    assert count == 3
    assert worst == pytest.approx(-7e-3, abs=2e-6)
    count, worst = waves.wrong_decisions(decisions, -2e-3, 1e-3)
    assert (count, worst) == (3, pytest.approx(10e-3, abs=2e-6))


def test_case_window_leaves_out_an_unread_strobe(run_ngspice):
    # the last strobe rises at 320.25 ns and is read at 335.5 ns
    time, *signals = _case(run_ngspice)
    assert len(waves.comparator_decisions(time, *signals, LOW, HIGH, 0, 330e-9)) == 6
    assert len(waves.comparator_decisions(time, *signals, LOW, HIGH, 100e-9, 350e-9)) == 5


def test_case_missing_vector_fails(run_ngspice):
    folder = run_ngspice((CASES / "comparator_decisions.sp").read_text(), "run\nwrite case.raw v(fb) v(ref)")
    plot = rawfile.last_plot(folder / "case.raw")
    with pytest.raises(KeyError):
        plot["v(above)"]


def _decision(input_v, decision):
    return {"strobe_s": 0.0, "read_s": 1.0, "input_v": input_v, "decision": decision}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_wrong_decisions(order):
    decisions = [_decision(-5e-3, 1), _decision(3e-3, 1), _decision(8e-3, 0)][::order]
    assert waves.wrong_decisions(decisions, 0, 1e-3) == (2, 8e-3)
    decisions = [_decision(-9e-3, 1), _decision(4e-3, None)][::order]
    assert waves.wrong_decisions(decisions, 0, 1e-3) == (2, -9e-3)


def test_no_wrong_decision():
    assert waves.wrong_decisions([_decision(2e-3, 1), _decision(-2e-3, 0)], 0, 1e-3) == (0, None)


def _pulses():
    time = np.arange(0, 200.5, 0.5) * 1e-9
    phase = (time * 1e9) % 50
    clock = np.where((phase >= 10) & (phase < 35), 1.8, 0.0)
    strobe = np.where((phase >= 20) & (phase < 35), 1.8, 0.0)
    return time, clock, strobe


def test_garbled_decisions_fail():
    time, clock, strobe = _pulses()
    plus, minus, output = np.full_like(time, 1.21), np.full_like(time, 1.2), np.full_like(time, 1.8)
    waves.comparator_decisions(time, plus, minus, strobe, clock, output, LOW, HIGH, 0, 200e-9)

    garbled = plus.copy()
    garbled[100] = np.nan
    with pytest.raises(waves.MeasureError):
        waves.comparator_decisions(time, garbled, minus, strobe, clock, output, LOW, HIGH, 0, 200e-9)
    with pytest.raises(waves.MeasureError):
        waves.comparator_decisions(time, plus, minus[:-1], strobe, clock, output, LOW, HIGH, 0, 200e-9)
    # clock stuck high after 100 ns, so two strobes share one read
    stuck = np.where(time > 100e-9, 1.8, clock)
    with pytest.raises(waves.MeasureError):
        waves.comparator_decisions(time, plus, minus, strobe, stuck, output, LOW, HIGH, 0, 200e-9)
    with pytest.raises(waves.MeasureError):
        waves.comparator_decisions(time, plus, minus, np.zeros_like(time), clock, output, LOW, HIGH, 0, 200e-9)
    # no strobe rises in the window
    with pytest.raises(waves.MeasureError):
        waves.comparator_decisions(time, plus, minus, strobe, clock, output, LOW, HIGH, 21e-9, 60e-9)
    with pytest.raises(waves.MeasureError):
        waves.wrong_decisions([], 0, 1e-3)
    with pytest.raises(waves.MeasureError):
        waves.wrong_decisions([_decision(np.nan, 1)], 0, 1e-3)
    with pytest.raises(waves.MeasureError):
        waves.wrong_decisions([_decision(2e-3, 0.5)], 0, 1e-3)
    with pytest.raises(waves.MeasureError):
        waves.wrong_decisions([_decision(2e-3, 1)], 0, -1e-3)

import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import bank_netlist  # noqa: E402
import bank_sweep  # noqa: E402
from bank_netlist import NetlistError  # noqa: E402

SCHEMATIC = (CASES / "bank_schematic.spice").read_text()
EXTRACTED = (CASES / "bank_extracted.spice").read_text()
# the Cw lines on xs3_d in the case, added up
XS3_PARASITIC_FF = 12.29749


def elements(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in ("X", "C")}


def parameter(tokens, key):
    return float(next(token.split("=")[1] for token in tokens if token.startswith(key + "=")))


def stage_block(text):
    start, end = bank_netlist._block(text, bank_netlist.STAGE)
    return text[start:end]


def mims_on(text, net):
    return [tokens for tokens in elements(text).values() if tokens[-3:-2] == [bank_netlist.MIM] and net in tokens[1:3]]


def parasitic_ff(text, net):
    return sum(float(tokens[3]) for tokens in elements(text).values()
               if tokens[0].startswith("Cw") and net in tokens[1:3]) * 1e15


# schematic
def test_schematic_five_units():
    assert bank_netlist.form(SCHEMATIC) == "schematic"
    text, segments = bank_netlist.resize(SCHEMATIC, 5)
    assert segments == [(f"{name}.d", 3) for name in ("xs1", "xs2", "xs3", "xs4", "xs5", "xsout")]
    stage = elements(stage_block(text))
    assert len(mims_on(stage_block(text), "d")) == 5
    assert parameter(stage["XML"], "w") == pytest.approx(5)
    assert parameter(stage["XML"], "ad") == pytest.approx(1.45)
    assert parameter(stage["XML"], "pd") == pytest.approx(6.58 * 5 / 3, rel=1e-5)
    assert parameter(stage["XMR"], "w") == pytest.approx(5 / 3, rel=1e-5)
    assert parameter(stage["XMR"], "as") == pytest.approx(0.29 * 5 / 3, rel=1e-5)


def test_schematic_code_segments_and_input_kept():
    text, _ = bank_netlist.resize(SCHEMATIC, 12)
    before, after = elements(stage_block(SCHEMATIC)), elements(stage_block(text))
    for name in ("XML0", "XMR0", "XC0", "XML1", "XMR1", "XC1A", "XC1B", "XM1", "XM3"):
        assert after[name] == before[name]
    start, end = bank_netlist._block(SCHEMATIC, bank_netlist.STAGE)
    new_start, new_end = bank_netlist._block(text, bank_netlist.STAGE)
    assert text[:new_start] == SCHEMATIC[:start] and text[new_end:] == SCHEMATIC[end:]


# extracted
def test_extracted_six_units():
    assert bank_netlist.form(EXTRACTED) == "extracted"
    text, segments = bank_netlist.resize(EXTRACTED, 6)
    assert segments == [(net, 3) for net in ("xs1_d", "xs2_d", "xs3_d", "xs4_d", "xs5_d", "xsout_d")]
    found = elements(text)
    assert len(mims_on(text, "xs3_d")) == 6
    assert parameter(found["X86"], "w") == pytest.approx(6)
    assert parameter(found["X86"], "ps") == pytest.approx(13.16)
    assert parameter(found["X267"], "w") == pytest.approx(2)
    assert parameter(found["X267"], "ad") == pytest.approx(0.58)
    assert parasitic_ff(text, "xs3_d") == pytest.approx(2 * XS3_PARASITIC_FF, rel=1e-5)
    assert float(found["Cw1322"][3]) == pytest.approx(2 * 1.04697e-15, rel=1e-5)


def test_extracted_input_and_code_nets_kept():
    text, _ = bank_netlist.resize(EXTRACTED, 2)
    before, after = elements(EXTRACTED), elements(text)
    for name in ("X46", "X418", "X543", "Cw127", "X2", "Cw1355"):
        assert after[name] == before[name]
    assert parasitic_ff(text, "xsin_d") == pytest.approx(parasitic_ff(EXTRACTED, "xsin_d"))


def test_smaller_segment_keeps_its_reset_switch():
    text, _ = bank_netlist.resize(EXTRACTED, 1)
    found = elements(text)
    assert parameter(found["X86"], "w") == pytest.approx(1)
    assert parameter(found["X267"], "w") == pytest.approx(1)
    assert parasitic_ff(text, "xs3_d") == pytest.approx(XS3_PARASITIC_FF / 3, rel=1e-5)


def test_drawn_size_unchanged():
    text, _ = bank_netlist.resize(EXTRACTED, 3)
    for net in ("xs1_d", "xs3_d", "xsout_d"):
        assert len(mims_on(text, net)) == 3
        assert parasitic_ff(text, net) == pytest.approx(parasitic_ff(EXTRACTED, net), rel=1e-5)


# garbled or missing segments
def without(text, names):
    return "\n".join(line for line in text.splitlines() if line.split()[:1] not in [[name] for name in names]) + "\n"


def test_missing_segment_fails():
    names = [tokens[0] for tokens in elements(EXTRACTED).values() if "xs4_d" in tokens[1:5]]
    with pytest.raises(NetlistError, match="found 5 C_LK segments"):
        bank_netlist.resize(without(EXTRACTED, names), 4)


def test_segment_without_reset_fails():
    with pytest.raises(NetlistError, match="xs3_d lacks"):
        bank_netlist.resize(without(EXTRACTED, ["X267"]), 4)


def test_schematic_without_leak_fails():
    with pytest.raises(NetlistError, match="lacks"):
        bank_netlist.resize(SCHEMATIC.replace("XML GT X d VSS", "XML GT X dx VSS"), 4)


def test_garbled_parasitic_fails():
    with pytest.raises(NetlistError, match="not a SPICE number"):
        bank_netlist.resize(EXTRACTED.replace("Cw81 DPHA xs3_d 3.49886e-15", "Cw81 DPHA xs3_d 3.4q886e-15"), 4)


def test_mim_off_the_unit_fails():
    with pytest.raises(NetlistError, match="X155 on xs3_d"):
        bank_netlist.resize(EXTRACTED.replace("X155 xs3_d DPHA sky130_fd_pr__cap_mim_m3_1 l=3.04 w=3.04",
                                              "X155 xs3_d DPHA sky130_fd_pr__cap_mim_m3_1 l=3.04 w=6.08"), 4)


def test_unknown_element_on_segment_fails():
    with pytest.raises(NetlistError, match="unexpected element on xs3_d"):
        bank_netlist.resize(EXTRACTED.replace(".ends", "R1 xs3_d VSS 1k\n.ends"), 4)


def test_no_pump_fails():
    with pytest.raises(NetlistError, match="no subcircuit filkor_pump"):
        bank_netlist.resize("* empty\n", 4)


# end of the sweep
@pytest.mark.parametrize("charges, end", [
    ([1.0, 2.0, 3.0, 2.9, 2.8, 2.7], 6),
    ([1.0, 2.0, 3.0, 2.99, 2.99, 2.99, 2.9], 7),
    ([1.0, 2.0, 3.0, 3.1], None),
    ([3.0, 2.0, 1.0, 0.5, 0.2], 4),
])
def test_past_peak(charges, end):
    assert bank_sweep.past_peak(charges) == end

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import stage_wiring  # noqa: E402
from pumpbench import BenchError  # noqa: E402

SCHEMATIC = (ROOT / "analog" / "filkor_pump.spice").read_text()
OHMS = {net: 1.0 + index / 10 for index, net in enumerate(stage_wiring.NETS)}


def resistors(text):
    return {fields[0]: fields[1:] for fields in (line.split() for line in text.splitlines()) if fields and fields[0].startswith("Rwire")}


def test_every_connection_split():
    found = resistors(stage_wiring.wired(SCHEMATIC, OHMS))
    assert len(found) == 2 * 7 + 3 * 8 + 4
    assert found["Rwire_xs3_n3"] == ["n3_xs3", "n3", f"{OHMS['n3']:.4g}"]
    assert found["Rwire_xs3_n4"] == ["n4_xs3", "n4", f"{OHMS['n4']:.4g}"]
    assert found["Rwire_xsout_OUT"] == ["OUT_xsout", "OUT", f"{OHMS['OUT']:.4g}"]
    assert found["Rwire_xsin_VDD"] == ["VDD_xsin", "VDD", f"{OHMS['VDD']:.4g}"]
    assert found["Rwire_m5"] == ["m5_b", "m5", f"{OHMS['m5']:.4g}"]
    assert found["Rwire_mout"] == ["mout_b", "mout", f"{OHMS['mout']:.4g}"]


def test_three_drivers_share_their_plate():
    found = resistors(stage_wiring.wired(SCHEMATIC, OHMS))
    for name in ("xd1a", "xd1b", "xd1c"):
        assert float(found[f"Rwire_{name}"][2]) == pytest.approx(3 * OHMS["P1"], rel=1e-3)
    assert float(found["Rwire_xd6"][2]) == pytest.approx(OHMS["P6"], rel=1e-3)
    assert float(found["Rwire_xd6_VSS"][2]) == pytest.approx(OHMS["VSS"], rel=1e-3)


def test_swapped_stage_fails():
    with pytest.raises(BenchError, match="XS2 has n3 where n2"):
        stage_wiring.wired(SCHEMATIC.replace("XS2 n2 n3 ", "XS2 n3 n2 "), OHMS)


def test_flat_netlist_fails():
    with pytest.raises(BenchError, match="not the schematic"):
        stage_wiring.wired(".subckt filkor_pump VDD VSS\nX1 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends\n", OHMS)


def test_missing_or_garbled_wiring_fails(tmp_path):
    path = tmp_path / "wiring.txt"
    path.write_text("P1 0.4\nn1 4.6\n")
    with pytest.raises(BenchError, match="lacks"):
        stage_wiring.read_wiring(path)
    path.write_text("\n".join(f"{net} 1.0" for net in stage_wiring.NETS) + "\nVSS four\n")
    with pytest.raises(BenchError, match="not a number"):
        stage_wiring.read_wiring(path)
    with pytest.raises(BenchError, match="missing"):
        stage_wiring.read_wiring(tmp_path / "none.txt")

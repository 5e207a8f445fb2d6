import pytest

from conftest import CASES
from measure import rawfile, ratings


def _run(run_ngspice, amp1, amp2):
    text = (CASES / "ratings_cells.sp").read_text().replace("amp1=6 amp2=4", f"amp1={amp1} amp2={amp2}")
    found = ratings.devices([text])
    saves = " ".join(f"v({node})" for node in ratings.nodes(found))
    folder = run_ngspice(text, f"run\nwrite case.raw {saves}")
    return found, rawfile.last_plot(folder / "case.raw")


def _table(rows):
    return {(row["device"], row["pair"]): row["peak_v"] for row in rows}


def test_flattened_names():
    found = ratings.devices([(CASES / "ratings_cells.sp").read_text()])
    by_name = {device["name"]: device for device in found}
    assert set(by_name) == {"x1.xn1", "x1.xc1", "x1.xin.xp1", "x2.xn1", "x2.xc1", "x2.xin.xp1"}
    assert by_name["x1.xn1"]["nodes"] == {"d": "d1", "g": "g1", "s": "s1", "b": "0"}
    assert by_name["x1.xin.xp1"]["nodes"] == {"d": "d1", "g": "g1", "s": "x1.xin.mid", "b": "d1"}
    assert by_name["x2.xc1"]["nodes"] == {"top": "d2", "bottom": "x2.mid"}


def test_known_stresses(run_ngspice):
    found, plot = _run(run_ngspice, 6, 4)
    peaks = _table(ratings.stresses(found, plot))
    # the source is the lower diffusion of x1.xn1 (d1 below 0.5 V at the ends of the ramp) and the
    # higher of x1.xin.xp1 (d1, on which its body sits)
    expected = {
        ("x1.xn1", "ds"): 5.5, ("x1.xn1", "gs"): 1.0, ("x1.xn1", "gd"): 5.0, ("x1.xn1", "bs"): 0.5,
        ("x1.xin.xp1", "ds"): 6.0, ("x1.xin.xp1", "gs"): 5.0, ("x1.xin.xp1", "gd"): 1.0, ("x1.xin.xp1", "bs"): 0.0,
        ("x1.xc1", "c"): 6.0,
        ("x2.xn1", "ds"): 4.0, ("x2.xn1", "gs"): 2.0, ("x2.xn1", "gd"): 2.0, ("x2.xn1", "bs"): 0.0,
        ("x2.xc1", "c"): 4.0,
    }
    for key, value in expected.items():
        assert peaks[key] == pytest.approx(value, abs=0.02), key


@pytest.mark.parametrize("amp1, amp2, worst", [(6, 4, "x1.xc1"), (4, 6, "x2.xc1")])
def test_worst_in_both_orders(run_ngspice, amp1, amp2, worst):
    found, plot = _run(run_ngspice, amp1, amp2)
    least, row, _ = ratings.margin(found, plot)
    assert row["device"] == worst
    assert least == pytest.approx(5.0 - 6.0, abs=0.02)


def test_source_named_either_way(run_ngspice):
    found, plot = _run(run_ngspice, 6, 4)
    swapped = [dict(device, nodes=dict(device["nodes"], d=device["nodes"]["s"], s=device["nodes"]["d"]))
               if device["kind"] == "mos" else device for device in found]
    assert _table(ratings.stresses(swapped, plot)) == pytest.approx(_table(ratings.stresses(found, plot)))


def test_missing_node_fails(run_ngspice):
    found, plot = _run(run_ngspice, 6, 4)
    del plot["v(x1.xin.mid)"]
    with pytest.raises(KeyError):
        ratings.stresses(found, plot)


def test_unknown_kit_device_fails():
    text = "case\nX1 a b c sky130_fd_pr__nokit_device w=1\n.end\n"
    with pytest.raises(ratings.NetlistError):
        ratings.devices([text])


def test_port_count_mismatch_fails():
    text = (CASES / "ratings_cells.sp").read_text().replace("X2 d2 g2 0 0 cell", "X2 d2 g2 0 cell")
    with pytest.raises(ratings.NetlistError):
        ratings.devices([text])

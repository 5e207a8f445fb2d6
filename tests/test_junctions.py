import math
import os
import pathlib

import numpy as np
import pytest

from conftest import CASES
from measure import junctions, ratings, rawfile, waves

STAGES = "Xs n1 n2 gate1 phb pha 0 stage\nXf n1 n2 gate1 phb pha 0 stage_flat\n"
BOLTZMANN_OVER_CHARGE = 8.617333e-5


def _found():
    return ratings.devices([(CASES / "junctions_cells.spice").read_text(), STAGES])


def _table(rows):
    return {(row["device"], row["terminal"]): (row["node"], row["body"], row["kind"]) for row in rows}


def test_junctions_of_the_schematic_and_the_flat_netlist():
    table = _table(junctions.junctions(_found()))
    p_well, n_sub = "p+ to n-well", "n+ to substrate"
    assert table == {
        ("xs.xm1", "drain"): ("n2", "xs.well", p_well), ("xs.xm1", "source"): ("n1", "xs.well", p_well),
        ("xs.xmw1", "source"): ("n1", "xs.well", p_well),
        ("xs.xml", "drain"): ("gate1", "0", n_sub), ("xs.xml", "source"): ("xs.d", "0", n_sub),
        ("xs.xmr", "drain"): ("xs.d", "0", n_sub),
        ("xf.x2", "drain"): ("n2", "xf.xs_well", p_well), ("xf.x2", "source"): ("n1", "xf.xs_well", p_well),
        ("xf.x3", "source"): ("n1", "xf.xs_well", p_well),
        ("xf.x1", "drain"): ("gate1", "0", n_sub), ("xf.x1", "source"): ("xf.xs_d", "0", n_sub),
        ("xf.x0", "drain"): ("xf.xs_d", "0", n_sub),
    }


def test_vector_names():
    vectors = {(row["device"], row["terminal"]): row["vector"] for row in junctions.junctions(_found())}
    assert vectors["xf.x1", "source"] == "@m.xf.x1.msky130_fd_pr__nfet_g5v0d10v5[ibs]"
    assert vectors["xs.xm1", "drain"] == "@m.xs.xm1.msky130_fd_pr__pfet_g5v0d10v5[ibd]"


def _diode(area_density, side_density, emission, width_offset, width, area, perimeter, forward_v):
    thermal = BOLTZMANN_OVER_CHARGE * 303.15
    saturation = area_density * area + side_density * (perimeter - (width - 2 * width_offset))
    return saturation * (math.exp(forward_v / (emission * thermal)) - 1)


def _kit_run(run_ngspice):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not kit.is_file():
        pytest.fail(f"the kit's library {kit} is missing")
    text = (CASES / "junction_forward.sp").read_text().replace("KIT_LIBRARY", str(kit))
    rows = junctions.junctions(ratings.devices([text]))
    saves = [row["vector"] for row in rows] + ["i(vsub)", "i(vwell)"]
    text = text.replace("\n.end\n", "\n.save " + " ".join(saves) + "\n.end\n")
    folder = run_ngspice(text, "set filetype=binary\ntran 1n 10n\nwrite case.raw")
    plot = rawfile.last_plot(folder / "case.raw")
    results = junctions.measure(plot, rows, 0, 10e-9)
    return plot, {(row["device"], row["terminal"]): row for row in results}


def test_kit_junction_currents(run_ngspice):
    plot, results = _kit_run(run_ngspice)
    n_forward = results["xcell.xn", "drain"]
    p_forward = results["xcell.xp", "drain"]
    n_reverse = results["xcell.xr", "drain"]

    # The body sources carry the junction currents alone: forward current leaves the substrate
    # for n+ and enters the n-well from p+.
    n_body = sum(junctions.current(plot, row)[-1] for row in results.values() if row["body"] == "sub")
    p_body = sum(junctions.current(plot, row)[-1] for row in results.values() if row["body"] == "well")
    assert -plot["i(vsub)"][-1] == pytest.approx(n_body, rel=1e-3)
    assert plot["i(vwell)"][-1] == pytest.approx(p_body, rel=1e-3)

    # Diode law with the cards' own numbers at their tnom of 30 C, nhv_model.42 and phv_model.42:
    # JS on AD, JSWS on PD less Weff (permod 1). The 50 Ohm body resistors take about 6% off the nMOS.
    n_diode = _diode(3.75e-4, 5.84e-11, 1.0773, 2.1346e-8, 3e-6, 0.87e-12, 6.58e-6, 0.7)
    p_diode = _diode(2.1483e-5, 4.02e-12, 1.3632, 1.2277e-8, 1e-6, 0.29e-12, 2.58e-6, 0.8)
    assert n_forward["peak_a"] == pytest.approx(n_diode, rel=0.1)
    assert p_forward["peak_a"] == pytest.approx(p_diode, rel=0.1)
    assert n_forward["charge_c"] == pytest.approx(n_forward["peak_a"] * 10e-9, rel=1e-6)

    # reverse leakage is no forward charge
    assert junctions.current(plot, n_reverse)[-1] < 0
    assert n_reverse["charge_c"] == 0
    assert n_reverse["peak_a"] == 0


def _result(device, charge, peak):
    return {"device": device, "terminal": "drain", "charge_c": charge, "peak_a": peak}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_both_orders(order):
    results = [_result("xa", 3e-15, 1e-6), _result("xb", 1e-15, 9e-6), _result("xc", 2e-15, 2e-6)][::order]
    total, most, highest = junctions.summary(results)
    assert total == pytest.approx(6e-15)
    assert most["device"] == "xa"
    assert highest["device"] == "xb"


def test_summary_takes_the_first_of_equals():
    total, most, highest = junctions.summary([_result("xa", 2e-15, 1e-6), _result("xb", 2e-15, 1e-6)])
    assert (most["device"], highest["device"]) == ("xa", "xa")


def test_missing_junction_current_fails():
    rows = junctions.junctions(_found())
    time = np.linspace(0, 1e-9, 11)
    plot = {"time": time} | {f"i({row['vector']})": np.zeros_like(time) for row in rows[1:]}
    with pytest.raises(waves.MeasureError):
        junctions.measure(plot, rows, 0, 1e-9)


def test_garbled_junction_current_fails():
    rows = junctions.junctions(_found())[:1]
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(waves.MeasureError):
        junctions.measure({"time": time, f"i({rows[0]['vector']})": np.zeros(10)}, rows, 0, 1e-9)
    with pytest.raises(waves.MeasureError):
        junctions.measure({"time": time}, [], 0, 1e-9)
    with pytest.raises(waves.MeasureError):
        junctions.summary([])


def test_unknown_transistor_fails():
    found = [{"name": "x1", "kind": "mos", "model": "sky130_fd_pr__special_device_g5v0d10v5",
              "nodes": {"d": "a", "g": "b", "s": "c", "b": "0"}}]
    with pytest.raises(ratings.NetlistError):
        junctions.junctions(found)

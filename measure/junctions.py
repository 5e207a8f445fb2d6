"""Forward charge and peak current of the drain and source junctions of kit MOS devices."""

import re

from measure import ratings, waves

KINDS = {"n": "n+ to substrate", "p": "p+ to n-well"}
TERMINALS = (("drain", "d", "ibd"), ("source", "s", "ibs"))


def junctions(found):
    """Every drain and source junction of the MOS devices in found that can go forward.

    A diffusion on its own body's net cannot, and is left out. ngspice gives the junction
    current of the BSIM4 device inside each kit subcircuit, named m plus the model's name,
    as @m.<instance>.m<model>[ibd] for the drain and [ibs] for the source. It is positive
    when the junction conducts forward, for nMOS and pMOS alike.
    """
    rows = []
    for device in found:
        if device["kind"] != "mos":
            continue
        polarity = re.search(r"__(?:\w+_)?([np])fet_", device["model"])
        if not polarity:
            raise ratings.NetlistError(f"{device['name']}: {device['model']} is neither an nfet nor a pfet")
        nodes = device["nodes"]
        for terminal, pin, parameter in TERMINALS:
            if nodes[pin] == nodes["b"]:
                continue
            rows.append({"device": device["name"], "terminal": terminal, "kind": KINDS[polarity.group(1)],
                         "node": nodes[pin], "body": nodes["b"],
                         "vector": f"@m.{device['name']}.m{device['model']}[{parameter}]"})
    return rows


def current(plot, row):
    """A junction's current in a run; ngspice writes a saved device current as i(@m...)."""
    for key in (f"i({row['vector']})", row["vector"]):
        if key in plot:
            return plot[key]
    raise waves.MeasureError(f"the run lacks the current of the {row['terminal']} junction of {row['device']}")


def measure(plot, rows, start, stop):
    """Forward charge, peak forward current and its time of each junction over [start, stop]."""
    if not rows:
        raise waves.MeasureError("no junction to measure")
    results = []
    for row in rows:
        charge, peak, when = waves.forward_charge(plot["time"], current(plot, row), start, stop)
        results.append(row | {"charge_c": charge, "peak_a": peak, "peak_time_s": when})
    return results


def summary(results):
    """Total forward charge, the junction with the most charge and the one with the highest peak.

    Of two equal junctions the first is taken.
    """
    if not results:
        raise waves.MeasureError("no junction measured")
    total = sum(result["charge_c"] for result in results)
    most = max(results, key=lambda result: result["charge_c"])
    highest = max(results, key=lambda result: result["peak_a"])
    return total, most, highest

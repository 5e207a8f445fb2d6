#!/usr/bin/env python3
"""Filkor one-stage bench on the pump schematic, as drawn and with the drawn wiring's resistance added."""

import re

import modelruns
import pumpbench as bench
from pumpbench import BenchError

WIRING = bench.ROOT / "build" / "gds" / "filkor_pump_wiring.txt"
DECK = bench.ROOT / "benches" / "stage_onestage.sp"
CODES = range(4)
STAGES = {"XS1": ("n1", "n2"), "XS2": ("n2", "n3"), "XS3": ("n3", "n4"), "XS4": ("n4", "n5"), "XS5": ("n5", "n6"),
          "XSOUT": ("n6", "OUT")}
NETS = ([f"P{k}" for k in range(1, 7)] + [f"n{k}" for k in range(1, 7)] + [f"m{k}" for k in (4, 5, 6)]
        + ["mout", "OUT", "VDD", "VSS"])


def read_wiring(path=WIRING):
    """Each strapped net's resistance in Ohm, as the layout script wrote it."""
    if not path.exists():
        raise BenchError(f"{path} is missing; run make layout")
    ohms = modelruns.read_parameters(path)
    missing = [net for net in NETS if net not in ohms]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return ohms


def wired(text, ohms):
    """TEXT with filkor_pump's connections to the strapped nets split, a resistor in each.

    Every stage reaches its two nodes, every driver its plate and supplies, and each series pair its
    midpoint through the net's whole worst-path resistance, so the figure errs high. A plate with
    three drivers gives each one three times the net's resistance."""
    match = re.search(r"^\.subckt\s+filkor_pump\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("the netlist has no filkor_pump subcircuit")
    body = match.group(0)
    if not re.search(r"^XD1A\s", body, re.M) or not re.search(r"^XS1\s", body, re.M):
        raise BenchError("filkor_pump is not the schematic with its drivers and stages; run with --schematic")
    lines, added, split = [], [], 0
    drivers = {}
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XD"):
            drivers[fields[2]] = drivers.get(fields[2], 0) + 1
    for line in body.splitlines():
        fields = line.split()
        name = fields[0].upper() if fields else ""
        if name in STAGES or name == "XSIN":
            positions = {1: "VDD", 2: "n1"} if name == "XSIN" else {1: STAGES[name][0], 2: STAGES[name][1]}
            for position, net in positions.items():
                if fields[position] != net:
                    raise BenchError(f"{name} has {fields[position]} where {net} was expected")
                fields[position] = f"{net}_{name.lower()}"
                added.append(f"Rwire_{name.lower()}_{net} {net}_{name.lower()} {net} {ohms[net]:.4g}")
                split += 1
        elif name.startswith("XD"):
            plate = fields[2]
            fields[2] = f"{plate}_{name.lower()}"
            added.append(f"Rwire_{name.lower()} {fields[2]} {plate} {ohms[plate] * drivers[plate]:.4g}")
            for position, net in ((3, "VDD"), (4, "VSS")):
                fields[position] = f"{net.lower()}_{name.lower()}"
                added.append(f"Rwire_{name.lower()}_{net} {fields[position]} {net} {ohms[net]:.4g}")
            split += 1
        elif re.fullmatch(r"XC[456O]B", name):
            midpoint = fields[1]
            fields[1] = f"{midpoint}_b"
            added.append(f"Rwire_{midpoint} {midpoint}_b {midpoint} {ohms[midpoint]:.4g}")
            split += 1
        lines.append(" ".join(fields) if name else line)
    # two nodes of the input switch and six stages, eight drivers, four midpoints
    if split != 2 * 7 + 8 + 4:
        raise BenchError(f"split {split} connections in filkor_pump, not 26")
    lines.insert(-1, "* drawn wiring, worst path of each net")
    for resistor in added:
        lines.insert(-1, resistor)
    return text[:match.start()] + "\n".join(lines) + text[match.end():]


def deck(env, name, netlist):
    """The one-stage deck with its drive and load, on NETLIST."""
    body = DECK.read_text().splitlines()[1:]
    body = [line.replace("benches/pump_drive.spice", str(bench.ROOT / "benches" / "pump_drive.spice")) for line in body]
    lines = [f"Filkor {name}", f".include {env['header']}", f".include {netlist}"] + body
    return modelruns.deck_file(env, name, lines)


def main():
    env = bench.environment()
    ohms = read_wiring()
    text = bench.pathlib.Path(env["netlist"]).read_text()
    folder = env["folder"]
    (folder / "drawn.spice").write_text(text)
    (folder / "wired.spice").write_text(wired(text, ohms))
    decks = [deck(env, "stage_drawn", folder / "drawn.spice"), deck(env, "stage_wired", folder / "wired.spice")]
    texts = modelruns.run_all(env, [lambda path=path: bench.run_ngspice(env, path) for path in decks])
    names = [f"charge_pc_code{code}" for code in CODES]
    drawn = modelruns.printed(texts[0], names, "the drawn run")
    with_wiring = modelruns.printed(texts[1], names, "the run with the wiring")
    changes = []
    for code, name in zip(CODES, names):
        change = 100 * (with_wiring[name] - drawn[name]) / drawn[name]
        changes.append(change)
        print(f"charge_pc_code{code} = {drawn[name]:.5g}")
        print(f"charge_wired_pc_code{code} = {with_wiring[name]:.5g}")
        bench.log(env, f"CODE {code}: {drawn[name]:.3f} pC, {with_wiring[name]:.3f} pC with the wiring ({change:+.2f}%)")
    print(f"change_worst_pct = {max(changes, key=abs):.4g}")
    return 0


if __name__ == "__main__":
    bench.run(main, "stage wiring")

"""Voltage stress of every kit device against its rating."""

import re

import numpy as np

# SKY130 device details, operating voltages where the SPICE models are valid
MOS_RATINGS = {
    "g5v0d10v5": {"gs": 5.5, "ds": 10.5, "gd": 10.5, "bs": 5.5},
    "01v8": {"gs": 1.95, "ds": 1.95, "gd": 1.95, "bs": 1.95},
}
MIM_RATING = 5.0
UNRATED = ("sky130_fd_pr__res_",)
GROUND = ("0", "gnd", "gnd!")


class NetlistError(Exception):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def _positional(tokens):
    """Tokens before the first parameter assignment."""
    out = []
    for token in tokens:
        if "=" in token or token == "params:":
            break
        out.append(token)
    return out


def parse(texts):
    """Subcircuit bodies and the top-level instance lines of one or more netlist texts."""
    subcircuits = {}
    top = []
    current = None
    for text in texts:
        for line in _logical_lines(text):
            tokens = re.sub(r"\s*=\s*", "=", line).split()
            head = tokens[0]
            if head == ".subckt":
                positional = _positional(tokens[1:])
                if not positional:
                    raise NetlistError(f"subcircuit without a name: {line!r}")
                current = {"ports": positional[1:], "lines": []}
                subcircuits[positional[0]] = current
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f".ends outside a subcircuit: {line!r}")
                current = None
            elif head.startswith("x"):
                (current["lines"] if current is not None else top).append(tokens)
    if current is not None:
        raise NetlistError("a subcircuit has no .ends")
    return subcircuits, top


def _kind(model):
    if model.startswith("sky130_fd_pr__") and ("fet_" in model):
        for flavour in MOS_RATINGS:
            if model.endswith(flavour) or f"_{flavour}" in model:
                return "mos", flavour
        raise NetlistError(f"no rating known for {model}")
    if model.startswith("sky130_fd_pr__cap_mim_m3_"):
        return "mim", None
    if model.startswith(UNRATED):
        return "unrated", None
    if model.startswith("sky130_fd_pr__"):
        raise NetlistError(f"no rating known for {model}")
    return None, None


def devices(texts):
    """Every rated kit device with its flattened node names, as ngspice names them."""
    subcircuits, top = parse(texts)
    found = []

    def expand(lines, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError("subcircuits nest too deep")
        for tokens in lines:
            positional = _positional(tokens)
            name, nodes, model = positional[0], positional[1:-1], positional[-1]
            path = prefix + name
            nets = [_net(node, prefix, mapping) for node in nodes]
            kind, flavour = _kind(model)
            if kind == "mos":
                if len(nets) != 4:
                    raise NetlistError(f"{path}: a MOS needs four nodes")
                found.append({"name": path, "kind": "mos", "model": model, "flavour": flavour,
                              "polarity": "p" if "pfet" in model else "n", "nodes": dict(zip("dgsb", nets))})
            elif kind == "mim":
                if len(nets) != 2:
                    raise NetlistError(f"{path}: a MIM needs two nodes")
                found.append({"name": path, "kind": "mim", "model": model,
                              "nodes": {"top": nets[0], "bottom": nets[1]}})
            elif kind == "unrated":
                continue
            else:
                if model not in subcircuits:
                    raise NetlistError(f"{path}: unknown subcircuit {model}")
                body = subcircuits[model]
                if len(body["ports"]) != len(nets):
                    raise NetlistError(f"{path}: {len(nets)} nodes for {len(body['ports'])} ports of {model}")
                expand(body["lines"], path + ".", dict(zip(body["ports"], nets)), depth + 1)

    expand(top, "", {}, 0)
    return found


def _net(node, prefix, mapping):
    if node in GROUND:
        return "0"
    if node in mapping:
        return mapping[node]
    return prefix + node


def nodes(found):
    """The nodes that a run must save to judge these devices."""
    names = {net for device in found for net in device["nodes"].values()}
    names.discard("0")
    return sorted(names)


def _voltage(plot, net):
    if net == "0":
        return 0.0
    key = f"v({net})"
    if key in plot:
        return plot[key]
    if net in plot:
        return plot[net]
    raise KeyError(f"the waveforms lack node {net}")


def stresses(found, plot):
    """Largest stress of every terminal pair of every device, with its rating."""
    rows = []
    for device in found:
        v = {terminal: _voltage(plot, net) for terminal, net in device["nodes"].items()}
        if device["kind"] == "mos":
            limits = MOS_RATINGS[device["flavour"]]
            # The kit's MOS are symmetric, and extraction names either diffusion the source. At each
            # instant the source is the lower diffusion of an nMOS and the higher of a pMOS.
            lower, higher = np.minimum(v["d"], v["s"]), np.maximum(v["d"], v["s"])
            v["s"], v["d"] = (lower, higher) if device["polarity"] == "n" else (higher, lower)
            pairs = {"gs": ("g", "s"), "ds": ("d", "s"), "gd": ("g", "d"), "bs": ("b", "s")}
            for pair, (a, b) in pairs.items():
                rows.append(_row(device["name"], pair, v[a], v[b], limits[pair], plot))
        else:
            rows.append(_row(device["name"], "c", v["top"], v["bottom"], MIM_RATING, plot))
    if not rows:
        raise NetlistError("no rated device found")
    return rows


def _row(name, pair, a, b, rating, plot):
    difference = np.abs(np.asarray(a) - np.asarray(b)) * np.ones_like(plot["time"])
    index = int(np.argmax(difference))
    peak = float(difference[index])
    return {"device": name, "pair": pair, "peak_v": peak, "rating_v": rating,
            "margin_v": rating - peak, "time_s": float(plot["time"][index])}


def margin(found, plot):
    """Least margin over every device and pair, and the row that sets it."""
    rows = stresses(found, plot)
    worst = min(rows, key=lambda row: row["margin_v"])
    return worst["margin_v"], worst, rows

"""The pump netlist with the always-on C_LK segment of every transfer switch resized, on the
schematic or on the flat netlist extracted from the drawn layout."""

import re

UNIT_FF = 20
UNIT_MIM = {"w": 3.04, "l": 3.04}
SEGMENTS = 6
PUMP = "filkor_pump"
STAGE = "filkor_pump_stage"
MIM = "sky130_fd_pr__cap_mim_m3_1"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
SCALED = ("w", "ad", "as", "pd", "ps")
SCHEMATIC_NET = "d"
# Extracted nets of the always-on segments: xs1_d .. xs5_d and xsout_d. The input switch's xsin_d
# has a fixed leak and stays as drawn.
EXTRACTED_NET = re.compile(r"xs(?!in_)\w*_d", re.I)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class NetlistError(Exception):
    pass


def form(text):
    """'schematic' for the hierarchical pump, 'extracted' for the flat one."""
    if _block(text, STAGE, required=False):
        return "schematic"
    _block(text, PUMP)
    return "extracted"


def resize(text, units):
    """TEXT with each always-on segment at UNITS unit MIMs, its leak switch and parasitics scaled alike
    and its reset switch scaled up only.

    Returns the text and a list of (segment, drawn units), one entry for each segment in the circuit.
    """
    if units < 1 or units != int(units):
        raise NetlistError(f"{units} is not a whole number of units")
    if form(text) == "schematic":
        start, end = _block(text, STAGE)
        body, drawn = _resize_segment(text[start:end], SCHEMATIC_NET, units)
        pump = text[slice(*_block(text, PUMP))]
        instances = [line.split()[0] for line in _logical_lines(pump)
                     if line[:1].lower() == "x" and _positional(line.split())[-1].lower() == STAGE]
        segments = [(f"{name.lower()}.{SCHEMATIC_NET}", drawn) for name in instances]
        text = text[:start] + body + text[end:]
    else:
        start, end = _block(text, PUMP)
        body = text[start:end]
        nets = sorted({token.lower() for line in _logical_lines(body) for token in line.split()[1:]
                       if EXTRACTED_NET.fullmatch(token)})
        segments = []
        for net in nets:
            body, drawn = _resize_segment(body, net, units)
            segments.append((net, drawn))
        text = text[:start] + body + text[end:]
    if len(segments) != SEGMENTS:
        raise NetlistError(f"found {len(segments)} C_LK segments, not {SEGMENTS}: "
                           + (", ".join(name for name, _ in segments) or "none"))
    return text, segments


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?\w*", text.lower())
    if not match:
        raise NetlistError(f"{text} is not a SPICE number")
    scale = 1e6 if match.group(2) == "meg" else SCALES.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def _block(text, name, required=True):
    """Start and end of the body of subcircuit NAME: from the line after .subckt to .ends."""
    match = re.search(rf"^[ \t]*\.subckt[ \t]+{re.escape(name)}(?=\s)[^\n]*\n(.*?)^[ \t]*\.ends\b",
                      text, re.M | re.S | re.I)
    if not match:
        if required:
            raise NetlistError(f"the netlist has no subcircuit {name}")
        return None
    if len(re.findall(rf"^[ \t]*\.subckt[ \t]+{re.escape(name)}(?=\s)", text, re.M | re.I)) != 1:
        raise NetlistError(f"the netlist defines {name} more than once")
    return match.start(1), match.end(1)


def _logical_lines(body):
    """The lines of BODY with continuation lines joined; comments and blank lines as they are."""
    lines = []
    for line in body.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def _positional(tokens):
    return [token for token in tokens if "=" not in token]


def _parameters(tokens):
    return {key.lower(): value for key, _, value in (token.partition("=") for token in tokens if "=" in token)}


def _with_parameters(tokens, parameters):
    return [token if "=" not in token else f"{token.partition('=')[0]}={parameters[token.partition('=')[0].lower()]}"
            for token in tokens]


def _resize_segment(body, net, units):
    """BODY with segment NET at UNITS unit MIMs; returns the body and the drawn unit count."""
    net = net.lower()
    lines = _logical_lines(body)
    mims, switches, capacitors = [], [], []
    for index, line in enumerate(lines):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        if not tokens or tokens[0].startswith("*") or net not in (token.lower() for token in tokens[1:]):
            continue
        name, kind = tokens[0], tokens[0][0].lower()
        positional = _positional(tokens)
        nodes = [node.lower() for node in positional[1:-1]]
        model = positional[-1].lower()
        if kind == "x" and model == MIM and len(nodes) == 2:
            mims.append((index, tokens))
        elif kind == "x" and model == NFET and len(nodes) == 4 and net in (nodes[0], nodes[2]) \
                and net not in (nodes[1], nodes[3]):
            other = nodes[2] if nodes[0] == net else nodes[0]
            switches.append((index, tokens, "reset" if other == "vss" else "leak"))
        elif kind == "c" and len(positional) == 4:
            number(positional[3])
            capacitors.append((index, tokens))
        else:
            raise NetlistError(f"unexpected element on {net}: {line.strip()}")

    drawn = len(mims)
    roles = sorted(role for _, _, role in switches)
    if not drawn or "leak" not in roles or "reset" not in roles:
        raise NetlistError(f"the segment {net} lacks its MIMs, leak switch or reset switch "
                           f"({drawn} MIMs, switches: {', '.join(roles) or 'none'})")
    for _, tokens in mims:
        size = _parameters(tokens)
        try:
            unit = all(abs(number(size[key]) - value) < 1e-6 for key, value in UNIT_MIM.items())
        except KeyError:
            unit = False
        if not unit:
            raise NetlistError(f"the MIM {tokens[0]} on {net} is not a {UNIT_MIM['w']} x {UNIT_MIM['l']} um unit")

    ratio = units / drawn
    replaced = {}
    for index, tokens, role in switches:
        # a reset switch is never drawn narrower: the kit has no model under 0.42 um, and a
        # stronger reset for a smaller segment changes nothing
        scale = ratio if role == "leak" else max(ratio, 1.0)
        parameters = _parameters(tokens)
        missing = [key for key in SCALED if key not in parameters]
        if missing:
            raise NetlistError(f"the switch {tokens[0]} on {net} has no {', '.join(missing)}")
        parameters.update({key: _format(number(parameters[key]) * scale) for key in SCALED})
        replaced[index] = " ".join(_with_parameters(tokens, parameters))
    for index, tokens in capacitors:
        replaced[index] = " ".join(tokens[:3] + [_format(number(tokens[3]) * ratio)] + tokens[4:])

    # all N units go where the first drawn one stood
    first, tokens = mims[0]
    replaced[first] = "\n".join(" ".join([f"{tokens[0]}_{k}"] + tokens[1:]) for k in range(1, units + 1))
    for index, _ in mims[1:]:
        replaced[index] = None
    out = [replaced.get(index, line) for index, line in enumerate(lines)]
    return "\n".join(line for line in out if line is not None) + "\n", drawn


def _format(value):
    return f"{value:.6g}"

"""Figures from the OpenROAD flow's logs and from a timing script's output."""

import math
import re


class ReportError(Exception):
    pass


def _last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise ReportError(f"the log has no {what}")
    return int(found[-1])


def route_violations(text):
    """Detailed-route DRC violations after the last iteration."""
    return _last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "detailed-route violation count")


def antenna_violations(text):
    """Nets and pins that break the antenna rule at the last check."""
    nets = _last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna net count")
    pins = _last_count(text, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna pin count")
    return nets + pins


def slacks(text):
    """Worst setup and hold slack in ns from the timing script, which must report no untimed path."""
    figures = {}
    for name, pattern in (("setup", r"^slack setup (\S+)$"), ("hold", r"^slack hold (\S+)$"),
                          ("problems", r"^setup problems (\S+)$")):
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise ReportError(f"the timing output has {len(found)} lines of {name}, not one")
        try:
            figures[name] = float(found[0])
        except ValueError as error:
            raise ReportError(f"the {name} figure {found[0]!r} is not a number") from error
        if not math.isfinite(figures[name]):
            raise ReportError(f"the {name} figure is {found[0]}")
    if figures["problems"]:
        raise ReportError(f"check_setup reported {figures['problems']:g} lines of untimed or unclocked paths")
    return figures

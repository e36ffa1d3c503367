"""Figures of the logic's OpenROAD flow: route violations and each corner's worst slack."""
import math
import re


class FlowError(ValueError):
    pass


def _last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowError(f"no {what} count in the route log")
    return int(counts[-1])


def route_violations(text):
    """Detailed-route DRC violations after the last iteration, plus antenna nets after repair."""
    drc = _last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "DRC violation")
    antenna = _last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna")
    return drc + antenna


def corner_timing(text, corner):
    """Setup and hold slack in ns and the count of unlisted crossings from one sta.tcl run."""
    found = {}
    for check in ("setup", "hold"):
        values = re.findall(rf"^slack {corner} {check} (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{len(values)} {check} slack lines for the {corner} corner")
        try:
            slack_ps = float(values[0])
        except ValueError:
            raise FlowError(f"{corner} {check} slack '{values[0]}' is not a number") from None
        if not math.isfinite(slack_ps):
            raise FlowError(f"{corner} {check} slack is {values[0]}: nothing was timed")
        found[f"{check}_slack_ns"] = slack_ps / 1000
    counts = re.findall(rf"^unlisted {corner} (\d+)$", text, re.MULTILINE)
    if len(counts) != 1:
        raise FlowError(f"{len(counts)} unlisted-crossing counts for the {corner} corner")
    found["unlisted_crossings"] = int(counts[0])
    return found


def worst_timing(corners):
    """The smaller setup and hold slack over CORNERS, a dict of corner_timing results."""
    if not corners:
        raise FlowError("no corner was timed")
    return {check: min(timing[check] for timing in corners.values())
            for check in ("setup_slack_ns", "hold_slack_ns")}

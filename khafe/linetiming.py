# ---------------------------------------------------------------------------
# linetiming.py    line changes against clk2g and the logic's input delays
# ---------------------------------------------------------------------------
#
# The logic takes the deserialiser's data and monitor lines on the rising edge
# of clk2g, and its constraints state when they change after that edge
# (set_input_delay -max and -min). The lane bench measures the changes at the
# logic's ports and sets them against the two figures.

import re
from pathlib import Path

import numpy as np

from khafe import waves

ROOT = Path(__file__).resolve().parent.parent
CONSTRAINTS = ROOT / "flow" / "constraints.sdc"

# Tcl variables of the constraints that hold the lines' input delays, in ps
MAX_NAME = "line_input_max"
MIN_NAME = "line_input_min"


def sdc_number(text, name):
    """The value of a plain 'set NAME NUMBER' line of a constraints file.

    There must be exactly one such line; an expression or a second setting fails.
    """
    found = re.findall(rf"^\s*set\s+{re.escape(name)}\s+(.+?)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"constraints set {name} {len(found)} times, one plain number expected")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"constraints set {name} to {found[0]!r}, not a number") from None


def input_delays(path=CONSTRAINTS):
    """(maximum, minimum) input delay of the lines after clk2g rises, in seconds."""
    text = Path(path).read_text()
    high = 1e-12 * sdc_number(text, MAX_NAME)
    low = 1e-12 * sdc_number(text, MIN_NAME)
    if not 0 <= low <= high:
        raise ValueError(f"{path}: minimum input delay {low * 1e12:g} ps is not within "
                         f"0 to the maximum {high * 1e12:g} ps")
    return high, low


def line_changes(t, clock, lines, vdd, t_from):
    """Earliest and latest change of any line after the rising clock edge before it.

    lines: {name: wave}. Every crossing of vdd / 2 after t_from that follows a
    rising clock crossing counts. Returns (earliest, latest, count) in seconds.
    """
    edges = waves.crossings(t, clock, vdd / 2, "rise")
    edges = edges[edges >= t_from]
    if len(edges) < 2:
        raise ValueError("fewer than two rising clock edges after the start of the window")
    if not lines:
        raise ValueError("no lines to measure")
    delays = []
    for name, wave in lines.items():
        changes = waves.crossings(t, wave, vdd / 2, "both")
        changes = changes[changes > edges[0]]
        if len(changes) == 0:
            raise ValueError(f"line {name} does not change after {edges[0] * 1e9:.3f} ns")
        before = edges[np.searchsorted(edges, changes, side="right") - 1]
        delays.append(changes - before)
    delays = np.concatenate(delays)
    return float(delays.min()), float(delays.max()), len(delays)


def margins(t, clock, lines, vdd, t_from, delays):
    """Figures of the lines against the constraints' (maximum, minimum) input delays, ps."""
    high, low = delays
    earliest, latest, count = line_changes(t, clock, lines, vdd, t_from)
    return {"line_change_earliest_ps": 1e12 * earliest,
            "line_change_latest_ps": 1e12 * latest,
            "line_changes": count,
            "line_input_max_ps": 1e12 * high,
            "line_input_min_ps": 1e12 * low,
            "line_setup_margin_ps": 1e12 * (high - latest),
            "line_hold_margin_ps": 1e12 * (earliest - low)}

# ---------------------------------------------------------------------------
# ac.py    shared deck lines and complex tables for ngspice
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from khafe import mismatch

TAPS      = 5
TAP_FULL  = 31
DELAY_BITS = 5

# A code change leaves the switched-capacitor and decoder stack nodes of the
# delay line floating, and plain Newton then takes about 600 iterations with
# gmin stepping. Source stepping alone converges in about 70.
OP_OPTIONS = ".options gminsteps=0 noopiter"


# ---------------------------------------------------------------------------
# Receiver and code sources
# ---------------------------------------------------------------------------

def loaded_ffe(delay_nets):
    """Split termination and FFE from inp/inn to sp/sn, loaded by three slicers in precharge."""
    lines = ["Xterm inp inn inp_t inn_t vcm vdd 0 khafe_term",
             "Xffe inp_t inn_t sp sn " + " ".join(delay_nets)]
    for tap in range(TAPS):
        lines.append("+ " + " ".join(tap_nets(tap)))
    lines += ["+ vdd 0 khafe_ffe",
              "* slicer loads, clocks held in precharge",
              *[f"Xs{k} sp sn 0 tp{k} tn{k} q{k} qb{k} vdd 0 khafe_slicer" for k in range(3)]]
    return lines


def tap_nets(tap):
    return [f"t{tap}c{bit}" for bit in range(5)] + [f"t{tap}s"]


# Lane instance behind each receiver instance of the model's decks
RECEIVER_DRAW = {"xterm": ("khafe_term",   "xrx.xterm"),
                 "xffe":  ("khafe_ffe",    "xrx.xffe"),
                 "xs0":   ("khafe_slicer", "xrx.xseven"),
                 "xs1":   ("khafe_slicer", "xrx.xsodd"),
                 "xs2":   ("khafe_slicer", "xrx.xsmon")}


def receiver_lines(draw=None):
    """Termination, FFE and three slicer loads on inp/inn, codes on named nets.

    With a draw (mismatch.Draw of RECEIVER_DRAW) every instance is the lane's
    mismatched copy, and the copies' file is included.
    """
    lines = ["* receiver as in the lane, slicers in precharge",
             *loaded_ffe([f"dly{bit}" for bit in range(DELAY_BITS)])]
    if draw is None:
        return lines
    return [f".include {draw.path}", *mismatch.renamed_instances(lines, draw.cells)]


def code_sources():
    lines = [f"Vdly{bit} dly{bit} 0 0" for bit in range(DELAY_BITS)]
    for tap in range(TAPS):
        lines += [f"V{net} {net} 0 0" for net in tap_nets(tap)]
    return lines


def code_alters(dly, taps, vdd):
    """alter lines that set the delay code and the signed tap codes."""
    if not 0 <= dly < 2 ** DELAY_BITS:
        raise ValueError(f"bad delay code {dly}")
    if len(taps) != TAPS:
        raise ValueError("five tap codes expected")
    lines = [f"alter vdly{bit} dc = {vdd if (dly >> bit) & 1 else 0}"
             for bit in range(DELAY_BITS)]
    for tap, value in enumerate(taps):
        magnitude = abs(int(value))
        if magnitude > TAP_FULL:
            raise ValueError(f"bad tap code {value}")
        for bit in range(5):
            lines.append(f"alter vt{tap}c{bit} dc = {vdd if (magnitude >> bit) & 1 else 0}")
        lines.append(f"alter vt{tap}s dc = {vdd if value < 0 else 0}")
    return lines


# ---------------------------------------------------------------------------
# Complex tables
# ---------------------------------------------------------------------------

def write_lines(table, names):
    vectors = " ".join(f"real({name}) imag({name})" for name in names)
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"wrdata {table} {vectors}"]


def read_table(path, names):
    """Frequency and complex columns of a table written by write_lines."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no table at {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no rows")
    header = lines[0].split()
    try:
        rows = np.array([line.split() for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable row ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != 1 + 2 * len(names) or rows.shape[1] != len(header):
        raise ValueError(f"{path}: {rows.shape[1] if rows.ndim == 2 else 0} columns, "
                         f"expected {1 + 2 * len(names)}")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path} holds NaN or infinity")
    columns = {name: rows[:, 1 + 2 * k] + 1j * rows[:, 2 + 2 * k] for k, name in enumerate(names)}
    return rows[:, 0], columns

# ---------------------------------------------------------------------------
# tablecheck.py    threshold DAC table against its register semantics
# ---------------------------------------------------------------------------

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from khafe import corner, spice
from khafe.model import tables

ROOT = Path(__file__).resolve().parents[2]

CODES      = 64
SIGN_CODE  = 32
# The scan and dLev take one step size for every code, so a step may stray
# from the median by a quarter. Codes 31 and 32 both give zero.
STEP_LOW   = 0.75
STEP_HIGH  = 1.25
ZERO_STEP  = 0.25


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def threshold_faults(table):
    """Ways in which a threshold table breaks the register semantics; empty if none.

    A table of the wrong length or with a value that is not finite is no table,
    and raises ValueError.
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (CODES,):
        raise ValueError(f"{table.size} codes, {CODES} expected")
    if not np.all(np.isfinite(table)):
        raise ValueError("the table holds NaN or infinity")

    steps = np.diff(table)
    typical = median_step(table)
    if not typical > 0:
        return [f"does not rise with its code (median step {typical:.3f} mV)"]

    faults = []
    for code, step in enumerate(steps):
        if code + 1 == SIGN_CODE:
            low, high = -ZERO_STEP * typical, ZERO_STEP * typical
        else:
            low, high = STEP_LOW * typical, STEP_HIGH * typical
        if not low <= step <= high:
            faults.append(f"step from code {code} to {code + 1} is {step:.3f} mV, "
                          f"{low:.3f} to {high:.3f} mV allowed")
    return faults


def off_sign_steps(table):
    """Steps between adjacent codes other than 31 to 32, with the first code of each."""
    steps = np.delete(np.diff(np.asarray(table, dtype=float)), SIGN_CODE - 1)
    return steps, np.delete(np.arange(CODES - 1), SIGN_CODE - 1)


def median_step(table):
    return float(np.median(off_sign_steps(table)[0]))


def step_summary(table):
    """Median step, and the smallest and largest step off the sign code with their first codes."""
    steps, codes = off_sign_steps(table)
    return (median_step(table), (float(steps.min()), int(codes[steps.argmin()])),
            (float(steps.max()), int(codes[steps.argmax()])))


# ---------------------------------------------------------------------------
# Table from the slicer deck
# ---------------------------------------------------------------------------

def slicer_log(corner_name, folder):
    """Run the model's slicer deck at one corner and return its log."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, vdd = corner.corner_header(corner_name, folder)
    netlist = corner.leaf_netlist(folder)
    spice.write_spiceinit(folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    deck = folder / "slicer.sp"
    deck.write_text(tables.slicer_deck(header, netlist, vdd))
    return spice.run(deck, folder, timeout_s=600)


def cpu_minutes():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(use.ru_utime + use.ru_stime for use in used) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check a model table built from the "
                                                 "transistors at one corner")
    parser.add_argument("table", choices=("threshold",))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--log", default=None,
                        help="read this slicer deck log in place of running the deck")
    args = parser.parse_args(argv)

    label = f"{args.table} table at {args.corner}"
    try:
        if args.log:
            log = Path(args.log)
            if not log.is_file():
                raise FileNotFoundError(f"no slicer log at {log}")
        else:
            folder = args.folder or ROOT / "build" / "tablecheck" / args.corner
            log = slicer_log(args.corner, folder)
        _, threshold, _ = tables.slicer_tables(log)
        faults = threshold_faults(threshold)
    except (OSError, ValueError, spice.SpiceError) as error:
        print(f"{label} not built: {error}")
        return 2

    if not faults:
        typical, (low, low_code), (high, high_code) = step_summary(threshold)
        print(f"{label}: median step {typical:.3f} mV, smallest {low:.3f} mV (codes {low_code} to "
              f"{low_code + 1}), largest {high:.3f} mV (codes {high_code} to {high_code + 1}), "
              f"reach {threshold[0]:.2f} to {threshold[-1]:.2f} mV")
    for fault in faults:
        print(f"{label} fails: {fault}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    print(f"{label}: {'FAIL' if faults else 'PASS'}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# tubplot.py    bathtub PNG from a model bench run
# ---------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from khafe import plots
from khafe.bench import BATHTUB_FILE
from khafe.model.tables import UI
from khafe.wiretable import read_stamp


def bathtub_curves(record):
    """Even and odd curves against the instant in UI from the trained even instant.

    The odd curve is moved by the odd instant's distance from the even one, taken
    within half a UI, because each slicer's instant is counted from its own bit.
    """
    curves = []
    even = float(record["even"]["instant_ps"])
    for name in ("even", "odd"):
        tub = record[name]
        phases = np.asarray(tub["phases_ui"], dtype=float)
        ber = np.asarray(tub["ber"], dtype=float)
        instant = float(tub["instant_ps"])
        if phases.ndim != 1 or phases.size < 3 or ber.shape != phases.shape:
            raise ValueError(f"{name}: phases and error rates differ in shape")
        if not np.all(np.isfinite(phases)) or not np.all(np.diff(phases) > 0):
            raise ValueError(f"{name}: phases must rise")
        if not np.all(np.isfinite(ber)) or np.any(ber < 0) or np.any(ber > 0.5 + 1e-9):
            raise ValueError(f"{name}: error rates must lie in 0 to 0.5")
        if not math.isfinite(instant):
            raise ValueError(f"{name}: instant {instant}")
        skew = ((instant - even) * 1e-12 / UI + 0.5) % 1.0 - 0.5
        curves.append((name, phases + skew, ber, skew))
    return curves


def find_record(root):
    found = sorted((Path(root) / "runs" / "spec" / "model").glob(f"*/{BATHTUB_FILE}"))
    if len(found) != 1:
        raise ValueError(f"{root}: {len(found)} bathtub files, one expected")
    record = json.loads(found[0].read_text())
    for key in ("corner", "ber_target", "even", "odd"):
        if key not in record:
            raise ValueError(f"{found[0]}: no {key}")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bathtubs of the data slicers")
    parser.add_argument("root", help="folder of make bathtub (commit, command, runs)")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        commit, _ = read_stamp(args.root)
        record = find_record(args.root)
        curves = bathtub_curves(record)
        even, odd = (record[name]["margin_ui"] for name in ("even", "odd"))
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"tubplot: {error}", file=sys.stderr)
        return 1
    title = (f"model, {record['corner']}, commit {commit} (make bathtub); margin at "
             f"{record['ber_target']:g}: even {even:.2f} UI, odd {odd:.2f} UI")
    plots.bathtub_png(curves, record["ber_target"], args.png, title)
    print(f"{args.png}: {Path(args.png).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())

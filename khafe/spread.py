# ---------------------------------------------------------------------------
# spread.py    training spread over noise seeds and patterns
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import resource
import sys
from pathlib import Path

from khafe import train
from khafe.corner import corner_header, leaf_netlist
from khafe.model import stateye, tables as block_tables
from khafe.model.link import Codes

ROOT     = Path(__file__).resolve().parent.parent
SEEDS    = (1, 2, 3)
PATTERNS = ("prbs7", "prbs15")


def cpu_minutes():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(use.ru_utime + use.ru_stime for use in used) / 60


def summary(margins):
    """Worst margin and spread (best less worst) of a corner's trainings, in UI."""
    if not margins:
        raise ValueError("no training gave a margin")
    return min(margins), max(margins) - min(margins)


def corner_spread(corner, folder, seeds=SEEDS, patterns=PATTERNS):
    """Train at every seed and pattern on one corner's tables; returns the printed lines."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, vdd = corner_header(corner, folder)
    netlist = leaf_netlist(folder)
    tables = block_tables.build(header, netlist, folder / "tables", corner, vdd)
    lines, margins = [], []
    for pattern in patterns:
        for seed in seeds:
            name = f"{pattern}_seed{seed}"
            result = train.train(tables, folder / name, train.nominal_case(tables, seed, pattern),
                                 seed=seed)
            run = result.last
            if not run.done or run.failed:
                lines.append(f"{corner} {name} failed in step {run.step}, flags "
                             f"{','.join(run.flag_names) or 'none'}, {result.bringup_words} words")
                margins.append(0.0)
                continue
            codes = Codes(**result.codes)
            # the margin takes the FFE noise at the trained codes, on a copy of the tables
            own = dataclasses.replace(tables)
            own.noise_ffe_mv = block_tables.ffe_noise_mv(header, netlist, folder / name / "noise",
                                                         vdd, codes.delay, codes.taps)
            margin, _ = stateye.timing_margin(own, codes)
            margins.append(margin)
            lines.append(f"{corner} {name} margin {margin:.3f} UI, delay {codes.delay}, taps "
                         f"{list(codes.taps)}, phases {codes.phase_data}/{codes.sel_data} "
                         f"{codes.phase_mon}/{codes.sel_mon}, bring-up {result.bringup_words} "
                         f"words, noise {own.noise_mv:.2f} mV")
    worst, spread = summary(margins)
    lines.append(f"{corner} worst margin {worst:.3f} UI, spread {spread:.3f} UI over "
                 f"{len(margins)} trainings")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Khafe training spread on the model")
    parser.add_argument("corners", nargs="+", choices=("tt", "ss", "ff"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "spread"))
    args = parser.parse_args(argv)
    for corner in args.corners:
        for line in corner_spread(corner, Path(args.folder) / corner):
            print(line, flush=True)
    print(f"cpu_minutes = {cpu_minutes():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# wiretable.py    wire study and clock phase tables from lane runs
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
WIRES   = (1.0, 2.0)
PHASES  = (0.25, 0.5)
PHASE_CORNERS = ("ss", "ff")
COMMIT  = re.compile(r"^[0-9a-f]{7,40}(-dirty)?$")

# label, unit, figure, format ("d" for a whole number)
LANE_ROWS = [
    ("Bits compared",                              "",      "bits",                    "d"),
    ("Bit errors",                                 "",      "errors",                  "d"),
    ("Eye height at the slicer input",             "mVppd", "eye_height_mv",           ".1f"),
    ("Eye width at the slicer input",              "UI",    "eye_width_ui",            ".2f"),
    ("Sampling instant from the eye centre, even", "UI",    "sampling_offset_even_ui", ".3f"),
    ("Sampling instant from the eye centre, odd",  "UI",    "sampling_offset_odd_ui",  ".3f"),
    ("Model eye against the lane's eye",           "%",     "model_eye_error_pct",     ".1f"),
    ("Scan eye against the lane's eye",            "%",     "scan_eye_error_pct",      ".1f"),
    ("Timing margin at 1e-12 (model)",             "UI",    "margin_ui",               ".2f"),
    ("Trained delay code",                         "",      "code_delay",              "d"),
    ("Trained main tap (tap 1)",                   "",      "code_tap1",               "d"),
]

PHASE_ROWS = [
    ("First rising edge of the bench clock",       "ps",    "clock_edge_ps",           ".2f"),
    *LANE_ROWS,
    ("Trained data phase code",                    "",      "code_phase_data",         "d"),
    ("Trained data phase select",                  "",      "code_sel_data",           "d"),
    ("Trained monitor phase code",                 "",      "code_phase_mon",          "d"),
    ("Trained monitor phase select",               "",      "code_sel_mon",            "d"),
    ("Monitor word slip",                          "words", "monitor_slip_words",      "d"),
]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclass
class Run:
    folder: Path
    corner: str
    params: dict
    log: Path


def read_figures(path, names):
    """The named figures of a bench log, each a finite number printed as 'name = value'."""
    text = Path(path).read_text()
    figures = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)} = (.*?)\s*$", text)
        if not values:
            raise ValueError(f"{path}: no figure {name}")
        numbers = set()
        for value in values:
            try:
                number = float(value)
            except ValueError:
                raise ValueError(f"{path}: {name} = {value!r} is not a number") from None
            if not math.isfinite(number):
                raise ValueError(f"{path}: {name} = {value}")
            numbers.add(number)
        if len(numbers) > 1:
            raise ValueError(f"{path}: {name} printed as {sorted(numbers)}")
        figures[name] = numbers.pop()
    return figures


def read_run(folder):
    """Corner and parameters of one signoff run folder, from its header."""
    folder = Path(folder)
    header = (folder / "header.spice").read_text().splitlines()
    if not header or not header[0].startswith("* "):
        raise ValueError(f"{folder}: the header has no title line")
    corner = header[0].split()[1]
    params = {}
    for line in header:
        match = re.fullmatch(r"\.param (\w+)=(\S+)", line.strip())
        if match:
            params[match[1]] = float(match[2])
    log = folder / "command.log"
    if not log.is_file():
        raise ValueError(f"{folder}: no command.log")
    return Run(folder, corner, params, log)


def read_runs(root):
    folder = Path(root) / "runs" / "spec" / "lane"
    if not folder.is_dir():
        raise ValueError(f"{folder}: no lane runs")
    runs = [read_run(run) for run in sorted(folder.iterdir()) if run.is_dir()]
    if not runs:
        raise ValueError(f"{folder}: no lane runs")
    return runs


def pick(runs, corner, **params):
    """The one run at the corner whose parameters match (a missing one counts as 0)."""
    found = [run for run in runs if run.corner == corner
             and all(run.params.get(name, 0.0) == value for name, value in params.items())]
    where = ", ".join([corner] + [f"{name} {value:g}" for name, value in params.items()])
    if not found:
        raise ValueError(f"no lane run at {where}")
    if len(found) > 1:
        raise ValueError(f"{len(found)} lane runs at {where}: "
                         f"{', '.join(run.folder.name for run in found)}")
    return found[0]


def read_stamp(root):
    """Commit and command written by the make target before its runs."""
    root = Path(root)
    commit = (root / "commit").read_text().strip()
    command = (root / "command").read_text().strip()
    if not COMMIT.match(commit):
        raise ValueError(f"{root}: commit {commit!r} is garbled")
    if not command.startswith("signoff sim "):
        raise ValueError(f"{root}: command {command!r} is not a signoff run")
    return commit, command


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def cell(figures, name, form):
    value = figures[name]
    if form == "d":
        if not value.is_integer():
            raise ValueError(f"{name} = {value} should be a whole number")
        return str(int(value))
    return f"{value:{form}}"


def list_table(headers, rows, columns):
    """reStructuredText list-table, one column of figures per entry of columns."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, text in enumerate(headers):
        lines.append(f"   {'*' if index == 0 else ' '} - {text}")
    for label, unit, name, form in rows:
        entries = [label, unit] + [cell(figures, name, form) for figures in columns]
        for index, text in enumerate(entries):
            lines.append(f"   {'*' if index == 0 else ' '} - {text}".rstrip())
    return lines


def banner(name, description, source, commit, target, command):
    rule = "   " + "-" * 75
    return ["..", rule, f"   {name}    {description}", rule,
            f"   Written by {source} from the lane runs of commit {commit}",
            f"   ({target}: {command}).",
            "   Edit the generator, not the table.", ""]


def margin_table(root, source):
    commit, command = read_stamp(root)
    runs = read_runs(root)
    names = [row[2] for row in LANE_ROWS]
    headers, columns = ["Figure", "Unit"], []
    for corner in CORNERS:
        for wire in WIRES:
            run = pick(runs, corner, ffe_wire=wire)
            columns.append(read_figures(run.log, names))
            headers.append(f"{corner}, wire ×{wire:g}")
    lines = banner("margin_table.rst", "wire study margin table, generated", source, commit,
                   "make wirestudy", command)
    lines += list_table(headers, LANE_ROWS, columns)
    lines += ["", f"Lane runs of commit {commit} (``make wirestudy``, which runs ``{command}``), "
              "from the schematic under the lane's mismatch draw, each comparing the bits "
              "given in the table. The timing margin is from the model."]
    return "\n".join(lines) + "\n"


def phase_table(root, source, reference=None):
    commit, command = read_stamp(root)
    runs = read_runs(root)
    names = [row[2] for row in PHASE_ROWS]
    headers, columns = ["Figure", "Unit"], []
    base_commit = read_stamp(reference)[0] if reference is not None else None
    base_runs = read_runs(reference) if reference is not None else None
    for corner in PHASE_CORNERS:
        if reference is not None:
            run = pick(base_runs, corner, ffe_wire=1.0, clock_phase=0.0)
            columns.append(read_figures(run.log, names))
            headers.append(f"{corner}, phase 0 ({base_commit})")
        for phase in PHASES:
            run = pick(runs, corner, ffe_wire=1.0, clock_phase=phase)
            columns.append(read_figures(run.log, names))
            headers.append(f"{corner}, phase {phase:g} UI")
    lines = banner("clock_phases.rst", "lane at more bench clock phases, generated", source,
                   commit, "make clockphases", command)
    lines += list_table(headers, PHASE_ROWS, columns)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="margin table of the wire study")
    parser.add_argument("root", help="folder of the make target (commit, command, runs)")
    parser.add_argument("output", help="reStructuredText file to write")
    parser.add_argument("--phases", action="store_true",
                        help="the clock phase runs at ss and ff in place of the wire study")
    parser.add_argument("--reference", help="wire study folder for the phase 0 column")
    args = parser.parse_args(argv)
    source = "python3 -m khafe.wiretable"
    try:
        if args.phases:
            text = phase_table(args.root, source + " --phases", args.reference)
        else:
            text = margin_table(args.root, source)
    except (OSError, ValueError) as error:
        print(f"wiretable: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

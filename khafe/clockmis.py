# ---------------------------------------------------------------------------
# clockmis.py    clock-path mismatch bench: even and odd spacing under draws
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from khafe import lane, mismatch, phasedeck, progress, spice, waves

# ---------------------------------------------------------------------------
# Bench settings
# ---------------------------------------------------------------------------

SEEDS         = tuple(range(1, 21))
LANE_SEED     = lane.MISMATCH_SEED
# The bench's draws are keyed under a root of their own, so seed 1 here is not
# the lane's seed 1, which is keyed under xrx.
DRAW_ROOT     = "xclockmis"
LANE_ROOT     = "xrx"
PERIOD        = 125e-12       # 8 GHz half-rate clock
HALF          = PERIOD / 2
FIRST_CROSS   = 20e-12        # first rising mid-level crossing of the bench clock
CLOCK_MEAN    = 0.35          # bench clock levels, as in the phase bench
DATA_CODE     = 32
SKEW_ZERO     = 32
SKEW_BITS     = 6
SKEW_CODES    = 64
# Code 32 opens and closes the table, and each code's shift is taken against
# the code-32 spacing interpolated to its window's time, because the nominal
# spacing is still drifting there (figure nominal_drift_ps).
TABLE_CODES   = (32, 0, 15, 16, 31, 47, 48, 63, 32)
MAX_STEP      = "2p"          # the phase bench's limit
RESET_FALL    = 100e-12       # divider reset released before the first ckd edge
# A code or select changes at an arbitrary phase of the chain's edges. A pair
# of instants counts only when its ckd edge comes CLEAN_AFTER or more after the
# change and its ckdb edge before the next change, and every window reads two
# consecutive pairs, because the dividers load ckd and ckdb differently on
# alternate periods. After a skew code change the first such pair still lay up
# to 3 ps off the settled spacing, while the second lay within the dividers'
# ripple (tt, codes 0, 15, 16 and 63, commit 89b69da), so a code change is
# followed by one period that is not read.
CLEAN_AFTER   = 40e-12
CODE_SETTLE   = PERIOD
TABLE_HOLD    = 4             # periods a table code is held
TABLE_START   = FIRST_CROSS + 9 * PERIOD
PAIRS         = 2
STOP_MARGIN   = 25e-12
THREADS       = 2
TIMEOUT_S     = 600
# Trapezoidal integration on KLU first, then the default solver, then gear.
# Under one draw KLU stopped on a time step too small at the receiver's input
# pin, where the default solver ran through (ff, seed 10, commit 583d64d), and
# the default solver costs about half as much again, so it runs only when KLU
# fails. A deck that needed another solver is named in the bench's output.
SOLVERS       = ("klu", "sparse", "gear")
# Every draw's operating point starts from the nominal one, which the table
# deck writes. From the plain start gmin stepping took about 2,000 iterations
# at ss, half of a draw's run (commit 583d64d).
OP_VALUES     = "nominal_op.txt"
RECEIVER_LATCH = ("xckrx.o2p", "xckrx.o2n")

# Nets a deck saves
SAVED = ("v(ckps)", "v(ck)", "v(ckd)", "v(ckdb)", "v(ck4)")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Loads
# ---------------------------------------------------------------------------

# The monitor phase delay loads ck through its input buffer alone, so the deck
# carries that buffer and the first loaded stage behind it, taken from
# khafe_phase itself. Its outputs drive nothing here.
PHASE_INPUT = re.compile(r"^(n[np]b[12]|cw_d[12]|n[np]0|cw_n0|cu0_\d|ns0_\d|cw_u0_\d)$")
PHASE_INPUT_LINES = 15
# A trim DAC takes no clock (khafe_dac leaves clk unused), but its output
# mirrors load the slicer's integrating nodes, and leaving the DACs out moved
# the spacing by 0.3 ps (ss, seed 2, circuits of a793255). At code 32 every
# mirror gate is held at vdd by one pull-up, so the mirrors, those pull-ups and
# the sign inverter that drives them stand in for the whole DAC. With the whole
# DACs and the whole monitor line in their place, seeds 2 and 5 gave the same
# spacings within 0.001 ps (ss, commit c3678ce, schematic).
DAC_OUTPUT = re.compile(r"^(nmir[pn]\d|nupb\d|nuna\d|ninv[pn]5|cw_g[pn]\d|cw_nb5)$")
DAC_OUTPUT_LINES = 33


def part_of(subckts, cell, pattern, count, name):
    """A subcircuit of the lines of cell that match pattern, with cell's ports."""
    if cell not in subckts:
        raise mismatch.NetlistError(f"no subcircuit {cell} in the netlist")
    whole = subckts[cell]
    kept = [line for line in whole.lines if pattern.match(line.split()[0].lower())]
    if len(kept) != count:
        raise mismatch.NetlistError(f"{cell}: {len(kept)} lines kept for {name}, {count} "
                                    f"expected")
    return mismatch.Subckt(name, list(whole.ports), kept)


def bench_cells(netlist):
    """The netlist's subcircuits with the monitor input and the DAC output added."""
    subckts = mismatch.read_subckts([netlist])
    phase = subckts.get("khafe_phase")
    if phase is None:
        raise mismatch.NetlistError("no subcircuit khafe_phase in the netlist")
    wanted = (["ck"] + [f"p{bit}" for bit in range(6)] + ["sel"]
              + [f"k{bit}" for bit in range(SKEW_BITS)] + ["ckd", "ckdb", "vdd", "vss"])
    if phase.ports != wanted:
        raise mismatch.NetlistError(f"khafe_phase ports {' '.join(phase.ports)} are not "
                                    f"{' '.join(wanted)}")
    subckts["khafe_phase_input"] = part_of(subckts, "khafe_phase", PHASE_INPUT,
                                           PHASE_INPUT_LINES, "khafe_phase_input")
    subckts["khafe_dac_output"] = part_of(subckts, "khafe_dac", DAC_OUTPUT, DAC_OUTPUT_LINES,
                                          "khafe_dac_output")
    return subckts


def subckt_text(subckt):
    return "\n".join([f".subckt {subckt.name} {' '.join(subckt.ports)}", *subckt.lines,
                      f".ends {subckt.name}"])


# Deck instances: cell, and whether a seed's draw reaches it
INSTANCES = {
    "xckrx":  ("khafe_clkrx",       True),
    "xpdata": ("khafe_phase",       True),
    "xpmon":  ("khafe_phase_input", False),
    "xrsync": ("khafe_rstsync",     False),
    "xdiv4":  ("khafe_div2",        False),
    "xdiv4x": ("khafe_div2",        False),
    "xseven": ("khafe_slicer",      True),
    "xsodd":  ("khafe_slicer",      True),
    "xteven": ("khafe_dac_output",  False),
    "xtodd":  ("khafe_dac_output",  False),
}


@dataclass
class Draw:
    name: str                 # seed 4, lane draw, nominal
    seed: object              # int, or None on nominal devices
    root: str                 # instance path the draws are keyed under
    every: bool = False       # the draw reaches every instance, as in the lane


def draw_copies(subckts, draw, path):
    """Cell of every deck instance, with the draw's copies written to path."""
    cells = {name: cell for name, (cell, _) in INSTANCES.items()}
    text = [subckt_text(subckts["khafe_phase_input"]), subckt_text(subckts["khafe_dac_output"])]
    if draw.seed is not None:
        chosen = {name: (cell, f"{draw.root}.{name}") for name, (cell, drawn)
                  in INSTANCES.items() if drawn or draw.every}
        written = mismatch.write_draw(subckts, chosen, draw.seed, path)
        cells.update({name: copy for name, (_, copy) in written.cells.items()})
        text.append(Path(path).read_text())
    Path(path).write_text("\n\n".join(text) + "\n")
    return cells


# ---------------------------------------------------------------------------
# Schedules
# ---------------------------------------------------------------------------

@dataclass
class Segment:
    start: float              # s, when its select and skew code are applied
    select: int
    skew: int
    measure_from: float       # s, earliest ckd edge of its window


@dataclass
class Schedule:
    segments: list
    stop: float


def table_schedule():
    """Nominal devices, data code 32 at select 0, the skew code stepped over TABLE_CODES."""
    start = TABLE_START - CLEAN_AFTER - CODE_SETTLE
    segments = [Segment(0.0, 0, TABLE_CODES[0], TABLE_START)]
    for code in TABLE_CODES[1:]:
        start += TABLE_HOLD * PERIOD
        segments.append(Segment(start, 0, code, start + CLEAN_AFTER + CODE_SETTLE))
    return Schedule(segments, start + TABLE_HOLD * PERIOD)


def seed_schedule(first_rise, codes=(SKEW_ZERO, SKEW_ZERO)):
    """Select 0, then select 1, each at its own skew code.

    first_rise is the nominal ckd rise that opens the select-0 window; a drawn
    chain's edges stay well within a quarter period of the nominal ones. The
    select changes midway between edges, and its window opens on the next ckd
    rise, three quarters of a period later, or a period after that when the
    skew code changes with it.
    """
    switch = first_rise + (PAIRS - 0.25) * PERIOD
    settle = CODE_SETTLE if codes[1] != codes[0] else 0.0
    after = Segment(switch, 1, codes[1], switch + CLEAN_AFTER + settle)
    return Schedule([Segment(0.0, 0, codes[0], first_rise - HALF), after],
                    switch + (PAIRS + 0.25) * PERIOD + settle + STOP_MARGIN)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def level_sources(nets, values, schedule):
    """PWL sources of a code bus (bit k on nets[k]) that changes at the segment
    starts, with 5 ps edges."""
    lines = []
    for bit, net in enumerate(nets):
        items = []
        last = None
        for segment, value in zip(schedule.segments, values):
            level = (value >> bit) & 1
            if last is None:
                items.append(f"0 {'{vdd}' if level else '0'}")
            elif level != last:
                items.append(f"{segment.start * 1e12:.3f}p {'{vdd}' if last else '0'} "
                             f"{segment.start * 1e12 + 5:.3f}p {'{vdd}' if level else '0'}")
            last = level
        lines.append(f"V{net:<7} {net:<6} 0  pwl({' '.join(items)})")
    return lines


def deck_text(header, netlist, copies, cells, schedule, solver, draw, start=None,
              values=None):
    """One transient of the lane-loaded clock path with the draw's copies.

    start holds node voltages that seed the operating point; values names a
    file to which the deck writes its own operating point first.
    """
    if solver not in SOLVERS:
        raise ValueError(f"solver must be one of {', '.join(SOLVERS)}, not {solver!r}")
    segments = schedule.segments
    skew = level_sources([f"k{bit}" for bit in range(SKEW_BITS)],
                         [segment.skew for segment in segments], schedule)
    select = level_sources(["sel"], [segment.select for segment in segments], schedule)
    data = " ".join("hi" if (DATA_CODE >> bit) & 1 else "0" for bit in range(6))
    mid = " ".join("hi" if (SKEW_ZERO >> bit) & 1 else "0" for bit in range(SKEW_BITS))
    trim = " ".join("0" for _ in range(5)) + " hi"
    options = {"klu": "klu", "sparse": "", "gear": "method=gear"}[solver]
    lines = [f"khafe clock-path mismatch bench: {draw.name}",
             f".include {header}",
             f".include {netlist}",
             f".include {copies}",
             "",
             "Vdd      vdd    0     {vdd}",
             "Vhi      hi     0     {vdd}",
             "",
             "* 8 GHz bench clock, resting at its mean level until the first edge",
             f".param ckmean={CLOCK_MEAN} ckhigh=0.55 cklow=0.15",
             phasedeck.CLOCK_SOURCES.format(ckmean="{ckmean}", ckhigh="{ckhigh}",
                                            cklow="{cklow}"),
             "",
             "* divider reset, skew code and select",
             f"Vrst     rst    0     pwl(0 {{vdd}} {RESET_FALL * 1e12 - 20:.0f}p {{vdd}} "
             f"{RESET_FALL * 1e12:.0f}p 0)",
             *skew,
             *select,
             "",
             "* clock path and the next stages of ckd and ckdb as in the receive slice",
             f"Xckrx    ckp ckn ck vdd 0  {cells['xckrx']}",
             f"Xpdata   ck {data} sel k0 k1 k2 k3 k4 k5 ckd ckdb vdd 0  {cells['xpdata']}",
             f"Xpmon    ck {data} 0 {mid} ckm ckmb vdd 0  {cells['xpmon']}",
             f"Xrsync   rst ckd ckdb rsd vdd 0  {cells['xrsync']}",
             f"Xdiv4    ckd  rsd ck4  ck4b  vdd 0  {cells['xdiv4']}",
             f"Xdiv4x   ckdb rsd ck4x ck4xb vdd 0  {cells['xdiv4x']}",
             "",
             "* a fixed 50 mV input makes both slicers regenerate every cycle",
             "Vinp     sp     0     {vdd/2+25m}",
             "Vinn     sn     0     {vdd/2-25m}",
             f"Xseven   sp sn ckd  tpe tne qe qeb vdd 0  {cells['xseven']}",
             f"Xsodd    sp sn ckdb tpo tno qo qob vdd 0  {cells['xsodd']}",
             f"Xteven   ckd  {trim} tpe tne vdd 0  {cells['xteven']}",
             f"Xtodd    ckdb {trim} tpo tno vdd 0  {cells['xtodd']}",
             "",
             f".options {options} chgtol=1e-16".replace("  ", " ")]
    if start:
        sources = mismatch.source_nodes(lines)
        lines += [f".nodeset v({node})={value:.7g}" for node, value in sorted(start.items())
                  if node not in sources and node not in RECEIVER_LATCH]
        # With the bench clock at its mean level the receiver's cross-coupled
        # stage holds ck at either rail, and the same draw read its spacing
        # 0.5 ps apart in its first nanosecond from the two (ss, seed 5, commit
        # 583d64d). Every draw therefore starts that stage as the nominal
        # devices do.
        missing = [node for node in RECEIVER_LATCH if node not in start]
        if missing:
            raise ValueError(f"no node {missing[0]} in the nominal operating point")
        lines.append(".ic " + " ".join(f"v({node})={start[node]:.7g}"
                                       for node in RECEIVER_LATCH))
    lines += [".control",
             "set wr_singlescale",
             "set wr_vecnames",
             *([f"op", f"print all > {values}", "destroy all"] if values else []),
             f"save {' '.join(SAVED)}",
             f"tran 0.5p {schedule.stop:.6e} 0 {MAX_STEP}",
             "rusage all",
             "let tend = time[length(time)-1]",
             'echo "clock_mismatch_end $&tend"',
             f"wrdata waves.txt {' '.join(SAVED)}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Log and waveforms
# ---------------------------------------------------------------------------

NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
END_LINE = re.compile(rf"^clock_mismatch_end ({NUMBER})$")
END_TOLERANCE = 0.1e-12


def check_log(text, stop):
    """The log must show no failure and one end line at or after the stop time."""
    problem = spice.log_problem(text)
    if problem is not None:
        raise spice.SpiceError(problem)
    ends = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("clock_mismatch_end"):
            match = END_LINE.match(stripped)
            if not match:
                raise ValueError(f"end line not understood: {stripped}")
            ends.append(float(match.group(1)))
    if len(ends) != 1:
        raise ValueError(f"{len(ends)} end lines in the log, one expected")
    # echo prints six significant digits, up to 0.01 ps short of the stop
    if not math.isfinite(ends[0]) or ends[0] < stop - END_TOLERANCE:
        raise ValueError(f"the transient ended at {ends[0]:g} s, before {stop:g} s")


def rises(time, wave, level):
    """Rising crossings of level, linearly interpolated."""
    return waves.crossings(np.asarray(time, dtype=float), np.asarray(wave, dtype=float),
                           level, "rise")


@dataclass
class Window:
    even: list                # ckd rises, s
    odd: list                 # the ckdb rise after each
    spacings: list            # odd - even - half a period, s


def window(even_rises, odd_rises, start, end, count=PAIRS):
    """The first count consecutive pairs with ckd rising at or after start and
    ckdb rising before end."""
    even_rises, odd_rises = np.asarray(even_rises), np.asarray(odd_rises)
    chosen = even_rises[even_rises >= start][:count]
    if len(chosen) < count:
        raise ValueError(f"fewer than {count} ckd rises after {start * 1e12:.1f} ps")
    if np.any(np.diff(chosen) > 1.5 * PERIOD) or np.any(np.diff(chosen) < 0.5 * PERIOD):
        raise ValueError(f"ckd rises after {start * 1e12:.1f} ps are not one period apart")
    odd = []
    for rise in chosen:
        later = odd_rises[odd_rises > rise]
        if not len(later) or later[0] - rise > PERIOD:
            raise ValueError(f"no ckdb rise within a period after {rise * 1e12:.1f} ps")
        odd.append(float(later[0]))
    if odd[-1] > end:
        raise ValueError(f"the window from {start * 1e12:.1f} ps runs past the next change "
                         f"at {end * 1e12:.1f} ps")
    return Window([float(rise) for rise in chosen], odd,
                  [o - e - HALF for e, o in zip(chosen, odd)])


def windows(table, vdd, schedule):
    """Every segment's window from the saved waves."""
    time = table["time"]
    even_rises = rises(time, table["v(ckd)"], vdd / 2)
    odd_rises = rises(time, table["v(ckdb)"], vdd / 2)
    found = []
    for index, segment in enumerate(schedule.segments):
        end = (schedule.segments[index + 1].start if index + 1 < len(schedule.segments)
               else schedule.stop)
        found.append(window(even_rises, odd_rises, segment.measure_from, end))
    return found


def first_running_rise(table, vdd):
    """The first ckd rise after the ckd divider's first toggle, from when both
    dividers run steadily."""
    toggles = rises(table["time"], table["v(ck4)"], vdd / 2)
    if not len(toggles):
        raise ValueError("the ckd divider never toggles")
    later = [rise for rise in rises(table["time"], table["v(ckd)"], vdd / 2)
             if rise > toggles[0]]
    if not later:
        raise ValueError("no ckd rise after the divider's first toggle")
    return float(later[0])


def clock_instants(table, level, result):
    """Instants of a window's edges from the bench clock's last rising crossing,
    modulo one period."""
    crossings = rises(table["time"], table["v(ckps)"], level)
    instants = []
    for rise in result:
        before = crossings[crossings <= rise]
        if not len(before):
            raise ValueError(f"no bench clock crossing before {rise * 1e12:.1f} ps")
        instants.append(rise - before[-1])
    return instants


# ---------------------------------------------------------------------------
# Trim table and search
# ---------------------------------------------------------------------------

def mean(values):
    return sum(values) / len(values)


def shift_table(entries):
    """Change of the select-0 spacing from code SKEW_ZERO at every code, s.

    entries hold (code, time, spacing) in the order measured; the first and
    last are at SKEW_ZERO, and the reference for every other entry is their
    spacing interpolated linearly to its time. Codes between the measured ones
    are interpolated linearly.
    """
    if len(entries) < 3 or entries[0][0] != SKEW_ZERO or entries[-1][0] != SKEW_ZERO:
        raise ValueError(f"the table must open and close at code {SKEW_ZERO}")
    (_, first_time, first), (_, last_time, last) = entries[0], entries[-1]
    if not last_time > first_time:
        raise ValueError("the closing code-32 window is not later than the opening one")
    found = {SKEW_ZERO: 0.0}
    for code, when, spacing in entries[1:-1]:
        if code in found:
            raise ValueError(f"skew code {code} is measured twice")
        reference = first + (last - first) * (when - first_time) / (last_time - first_time)
        found[code] = spacing - reference
    codes = sorted(found)
    if codes[0] != 0 or codes[-1] != SKEW_CODES - 1:
        raise ValueError(f"the table must reach codes 0 and {SKEW_CODES - 1}")
    return codes, np.interp(np.arange(SKEW_CODES), codes, [found[code] for code in codes])


def select_shift(table, select):
    """At select 1 the trim's delayed phase drives ckdb, so the shift changes sign."""
    if select not in (0, 1):
        raise ValueError(f"select must be 0 or 1, not {select!r}")
    return table if select == 0 else -table


def trim_code(spacing, shifts):
    """The code whose shift brings spacing nearest zero; ties go to the code
    nearest the start code."""
    residual = np.abs(spacing + shifts)
    best = float(residual.min())
    ties = [code for code in range(len(shifts)) if residual[code] <= best + 1e-18]
    return min(ties, key=lambda code: (abs(code - SKEW_ZERO), code))


@dataclass
class Point:
    draw: str
    select: int
    spacings: list            # s, each period of the window
    code: int = SKEW_ZERO
    trimmed: list = None      # s, each period at the code

    @property
    def spacing(self):
        return mean(self.spacings)

    @property
    def worst_trimmed(self):
        return max(abs(value) for value in self.trimmed)


def trim_points(points, table):
    """Each point's code and trimmed spacings from the table."""
    for point in points:
        shifts = select_shift(table, point.select)
        point.code = trim_code(point.spacing, shifts)
        point.trimmed = [value + float(shifts[point.code]) for value in point.spacings]
    return points


def worst(points, key):
    """The point of largest key; an equal later point does not displace an earlier one."""
    if not points:
        raise ValueError("no points")
    best = points[0]
    for point in points[1:]:
        if key(point) > key(best):
            best = point
    return best


def trim_steps(codes, shifts):
    """Largest step a code between adjacent measured codes, s.

    The mean step over the measured range is a weighted mean of these steps,
    so it never exceeds the figure.
    """
    return max(abs(shifts[b] - shifts[a]) / (b - a) for a, b in zip(codes, codes[1:]))


def check_monotonic(codes, shifts):
    """At select 0 a higher code delays the even instant, so the shift must
    fall from each measured code to the next."""
    for a, b in zip(codes, codes[1:]):
        if not shifts[b] < shifts[a]:
            raise BenchError(f"skew trim table not monotonic: shift {shifts[a] * 1e12:+.3f} ps "
                             f"at code {a}, {shifts[b] * 1e12:+.3f} ps at code {b}")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclass
class Run:
    table: dict               # saved waves
    solver: str
    cpu_s: float


def run_deck(folder, header, netlist, subckts, draw, schedule, start=None, values=None):
    """Write and run one deck, trying the solvers in turn; the waves of the first
    that completes."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    cells = draw_copies(subckts, draw, folder / "copies.sp")
    failures = []
    for solver in SOLVERS:
        deck = folder / f"clockmis_{solver}.sp"
        deck.write_text(deck_text(header, netlist, folder / "copies.sp", cells, schedule,
                                  solver, draw, start, values))
        wave_file = folder / "waves.txt"
        if wave_file.exists():
            wave_file.unlink()
        try:
            log = spice.run(deck, folder, timeout_s=TIMEOUT_S)
            text = Path(log).read_text(errors="replace")
            check_log(text, schedule.stop)
            table = spice.read_wrdata(wave_file, list(SAVED))
        except (spice.SpiceError, ValueError, FileNotFoundError) as error:
            failures.append(f"{solver}: {str(error).splitlines()[0]}")
            progress.say(f"clock_mismatch {draw.name}: {solver} failed, "
                         f"{str(error).splitlines()[0]}")
            continue
        return Run(table, solver, run_cpu(text))
    raise BenchError(f"{draw.name}: every solver failed ({'; '.join(failures)})")


CPU_LINE = re.compile(rf"^\s*Total analysis time \(seconds\) = ({NUMBER})")


def run_cpu(text):
    found = [float(match.group(1)) for match in map(CPU_LINE.match, text.splitlines()) if match]
    return found[-1] if found else float("nan")


def seed_points(run, vdd, schedule, draw):
    found = windows(run.table, vdd, schedule)
    return [Point(draw.name, segment.select, result.spacings)
            for segment, result in zip(schedule.segments, found)]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def sigma(values):
    if len(values) < 2:
        raise ValueError("a sigma needs two values or more")
    average = mean(values)
    return math.sqrt(sum((value - average) ** 2 for value in values) / (len(values) - 1))


def figures(points, table_codes, shifts, nominal, checked, estimate, lane_points):
    """The bench's figures; times in ps, spacings against the budget in UI."""
    samples = len({point.draw for point in points})
    worst_trim = worst(points, lambda point: point.worst_trimmed)
    worst_raw = worst(points, lambda point: abs(point.spacing))
    values = {
        "spacing_trimmed_ui": worst_trim.worst_trimmed / (2 * HALF),
        "samples": samples,
        "points": len(points),
        "spacing_untrimmed_worst_ps": abs(worst_raw.spacing) * 1e12,
        "spacing_untrimmed_sigma_ps": sigma([point.spacing for point in points]) * 1e12,
        "spacing_untrimmed_worst_ui": abs(worst_raw.spacing) / (2 * HALF),
        "divider_ripple_ps": max(max(point.spacings) - min(point.spacings)
                                 for point in points) / 2 * 1e12,
        "trim_step_max_ps": trim_steps(table_codes, shifts) * 1e12,
        "trim_reach_low_ps": float(shifts[0]) * 1e12,
        "trim_reach_high_ps": float(shifts[-1]) * 1e12,
        "trim_range_ps": float(shifts.max() - shifts.min()) * 1e12,
        "nominal_spacing_ps": nominal * 1e12,
        "spacing_trimmed_sim_ui": max(point.worst_trimmed for point in checked) / (2 * HALF),
        "spacing_trimmed_estimate_ui": max(point.worst_trimmed for point in estimate)
        / (2 * HALF),
    }
    if lane_points:
        values["lane_draw_spacing_sel0_ps"] = lane_points[0].spacing * 1e12
        values["lane_draw_spacing_sel1_ps"] = lane_points[1].spacing * 1e12
        values["lane_draw_trimmed_ui"] = (max(point.worst_trimmed for point in lane_points)
                                          / (2 * HALF))
    return values


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def bench(header, netlist, folder, vdd, seeds=SEEDS, lane_point=False, threads=THREADS):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    subckts = bench_cells(netlist)
    report = []

    # trim table on nominal devices
    nominal = Draw("nominal", None, "")
    schedule = table_schedule()
    progress.say("clock_mismatch: trim table on nominal devices")
    run = run_deck(folder / "table", header, netlist, subckts, nominal, schedule,
                   values=OP_VALUES)
    start = mismatch.read_op_values((folder / "table" / OP_VALUES).read_text(errors="replace"))
    found = windows(run.table, vdd, schedule)
    entries = [(segment.skew, mean(result.even), mean(result.spacings))
               for segment, result in zip(schedule.segments, found)]
    table_codes, shifts = shift_table(entries)
    for segment, result in zip(schedule.segments, found):
        even = clock_instants(run.table, CLOCK_MEAN, result.even)
        odd = clock_instants(run.table, CLOCK_MEAN, result.odd)
        report.append(f"table code {segment.skew:2d}  at {mean(result.even) * 1e9:5.3f} ns  "
                      f"even {mean(even) * 1e12:7.3f} ps  odd {mean(odd) * 1e12:7.3f} ps  "
                      f"spacing {mean(result.spacings) * 1e12:+7.3f} ps  shift "
                      f"{float(shifts[segment.skew]) * 1e12:+7.3f} ps")

    # a table that turns back stops the bench before the draws
    try:
        check_monotonic(table_codes, shifts)
    except BenchError:
        for line in report:
            progress.say(line)
        raise

    opening = first_running_rise(run.table, vdd)
    # the nominal spacing where the draws read theirs, against the table's close
    early = window(rises(run.table["time"], run.table["v(ckd)"], vdd / 2),
                   rises(run.table["time"], run.table["v(ckdb)"], vdd / 2),
                   opening - HALF, schedule.segments[1].start)
    drift = entries[-1][2] - mean(early.spacings)
    cpu = {"table": run.cpu_s}
    solvers = {"table": run.solver}

    # untrimmed point of every draw
    draws = [Draw(f"seed {seed}", seed, DRAW_ROOT) for seed in seeds]
    if lane_point:
        draws.append(Draw("lane draw", LANE_SEED, LANE_ROOT, every=True))
    schedule = seed_schedule(opening)

    def one(draw):
        name = draw.name.replace(" ", "_")
        result = run_deck(folder / name, header, netlist, subckts, draw, schedule, start)
        progress.say(f"clock_mismatch {draw.name}: {result.solver}, "
                     f"{result.cpu_s:.1f} CPU s")
        return draw, result

    with ThreadPoolExecutor(max_workers=threads) as pool:
        results = list(pool.map(one, draws))
    points, lane_points = [], []
    for draw, result in results:
        cpu[draw.name] = result.cpu_s
        solvers[draw.name] = result.solver
        found_points = seed_points(result, vdd, schedule, draw)
        (lane_points if draw.root == LANE_ROOT else points).extend(found_points)
    trim_points(points + lane_points, shifts)

    # worst untrimmed draw again at the table's codes
    raw = worst(points, lambda point: abs(point.spacing))
    estimate = [point for point in points if point.draw == raw.draw]
    codes_picked = tuple(point.code for point in sorted(estimate, key=lambda p: p.select))
    draw = next(draw for draw, _ in results if draw.name == raw.draw)
    schedule_trim = seed_schedule(opening, codes_picked)
    progress.say(f"clock_mismatch: {raw.draw} at skew codes {codes_picked[0]} and "
                 f"{codes_picked[1]}")
    result = run_deck(folder / "trimmed", header, netlist, subckts, draw, schedule_trim,
                      start)
    cpu["trimmed"] = result.cpu_s
    solvers["trimmed"] = result.solver
    checked = seed_points(result, vdd, schedule_trim, draw)
    for point, code in zip(checked, codes_picked):
        point.code = code
        point.trimmed = list(point.spacings)

    values = figures(points, table_codes, shifts, entries[0][2], checked, estimate,
                     lane_points)
    values["nominal_drift_ps"] = drift * 1e12
    for point in points + lane_points:
        report.append(f"{point.draw:9s} select {point.select}  untrimmed "
                      f"{point.spacing * 1e12:+7.3f} ps ({', '.join(f'{v * 1e12:+.3f}' for v in point.spacings)})"
                      f"  code {point.code:2d}  trimmed {point.worst_trimmed * 1e12:6.3f} ps")
    for point, guess in zip(checked, sorted(estimate, key=lambda p: p.select)):
        report.append(f"{raw.draw} select {point.select} at code {point.code}: simulated "
                      f"{point.spacing * 1e12:+7.3f} ps, table estimate "
                      f"{mean(guess.trimmed) * 1e12:+7.3f} ps")
    others = {name: solver for name, solver in solvers.items() if solver != SOLVERS[0]}
    if others:
        report.append("solver other than klu: " + ", ".join(f"{name} {solver}"
                                                             for name, solver in others.items()))
    report.append(f"ngspice CPU: table {cpu['table']:.1f} s, draws "
                  f"{sum(v for k, v in cpu.items() if k not in ('table', 'trimmed')):.1f} s, "
                  f"trimmed {cpu['trimmed']:.1f} s")
    return values, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Khafe clock-path mismatch bench")
    parser.add_argument("--seeds", type=int, default=len(SEEDS),
                        help="the first seeds only (design runs)")
    # The lane's own draw costs a twenty-first deck, which the bench's CPU cap
    # leaves no room for, so it runs in design runs only.
    parser.add_argument("--lane-draw", action="store_true",
                        help="add the lane's own draw as one more point (design runs)")
    args = parser.parse_args(argv)
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"{', '.join(missing)} must be set", file=sys.stderr)
        return 2
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS"):
        os.environ.setdefault(name, "1")
    try:
        values, report = bench(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                               Path(os.environ["SIGNOFF_DIR"]) / "clockmis",
                               float(os.environ["SIGNOFF_VDD"]), SEEDS[:args.seeds],
                               lane_point=args.lane_draw)
    except (BenchError, spice.SpiceError, mismatch.NetlistError, ValueError, OSError) as error:
        print(f"clock mismatch bench failed: {error}", file=sys.stderr)
        return 1

    print(f"threshold offset sigma {mismatch.SIGMA_VT * 1e3:g} mV on every transistor of the "
          f"clock receiver, the data phase delay and the data slicers, seeds {SEEDS[0]} to "
          f"{SEEDS[args.seeds - 1]} under {DRAW_ROOT}"
          + (f"; lane draw seed {LANE_SEED} on every device under {LANE_ROOT}"
             if args.lane_draw else "")
          + f"; data phase code {DATA_CODE}, step limit {MAX_STEP}")
    for line in report:
        print(line)
    values["cpu_minutes"] = progress.cpu_minutes()
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

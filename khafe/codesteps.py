# ---------------------------------------------------------------------------
# codesteps.py    phase codes and selects stepped while the clock runs
# ---------------------------------------------------------------------------

import argparse
import os
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from khafe import phasedeck, spice, waves
from khafe.corner import corner_header

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Bench conditions
# ---------------------------------------------------------------------------

CODES          = 64
HOLD           = 4              # clk2g periods at the start and end codes
PERIOD         = 125e-12        # 8 GHz phases
HALF_RATE      = 500e-12        # clk2g and ckm2
REGISTER_DELAY = 50e-12         # clk2g rising crossing to the code lines' change
CODE_EDGE      = 10e-12         # code line ramp, 0 to 100 %
RESET_END      = 0.42e-9
MAX_STEP       = 2e-12
TIMEOUT_S      = 4 * 3600

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

# One code step is the specification's bound on the phase step; the tolerance
# covers the crossing interpolation at the 2 ps step limit.
STEP_PS        = 4.0
TOLERANCE_PS   = 1.0
SELECT_WINDOW  = 150e-12        # after a select change, edges not held to the period
SELECT_REACH   = 500e-12        # clk2g or ckm2 pulses that a select change may move
SWING          = 0.1            # every pulse within this share of vdd of its rail

PHASES   = ("ckd", "ckdb", "ckm", "ckmb")
CODE_BITS = ("pd0", "pd1", "pd2", "pd3", "pd4", "pd5", "pds",
             "pm0", "pm1", "pm2", "pm3", "pm4", "pm5", "pms")
SAVED = [f"v({name})" for name in ("ck", "ckd", "ckdb", "ckm", "ckmb", "ck4", "ckm4", "clk2g",
                                   "ckm2", "pd0", "pds", "pm0", "pms")]


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

def schedule(hold=HOLD):
    """Register states (data code, data select, monitor code, monitor select), one a clk2g period.

    The data code rises over its range while the monitor code falls, both selects go to 1
    one period apart, the codes walk back, and both selects return to 0.
    """
    top = CODES - 1
    start = (0, 0, top, 0)
    states = [start] * hold
    states += [(k, 0, top - k, 0) for k in range(1, CODES)]
    states += [(top, 1, 0, 0), (top, 1, 0, 1)]
    states += [(top - k, 1, k, 1) for k in range(1, CODES)]
    states += [(0, 0, top, 1), start]
    states += [start] * hold
    return states


def state_bits(state):
    data, data_select, monitor, monitor_select = state
    bits = [(data >> k) & 1 for k in range(6)] + [data_select]
    bits += [(monitor >> k) & 1 for k in range(6)] + [monitor_select]
    return bits


def state_file_text(states):
    """d_state table: every clk2g rising edge moves to the next state, the last holds."""
    lines = ["* Written by python3 -m khafe.codesteps; one state a clk2g period."]
    for index, state in enumerate(states):
        following = min(index + 1, len(states) - 1)
        outputs = " ".join(f"{bit}s" for bit in state_bits(state))
        lines.append(f"{index} {outputs} 0 -> {following}")
        lines.append(f"{' ' * len(str(index))} {' ' * len(outputs)} 1 -> {following}")
    return "\n".join(lines) + "\n"


def stop_time(states):
    return RESET_END + 0.5e-9 + len(states) * HALF_RATE


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def flop_conditions():
    nodes = ["v(ck)=0", "v(qe)=0", "v(qo)=0", "v(qm)=0"]
    for deser in ("xdeven", "xdodd", "xdmon"):
        for flop in "abcdefghi":
            nodes += [f"v({deser}.f{flop}m1)=0", f"v({deser}.f{flop}s1)=0"]
    for bit in range(4):
        nodes += [f"v(xretime.r{bit}m1)=0", f"v(xretime.r{bit}s1)=0",
                  f"v(xretime.g{bit}m1)=0", f"v(xretime.g{bit}s1)=0"]
    return [".ic " + " ".join(nodes[k:k + 6]) for k in range(0, len(nodes), 6)]


def deck_text(header, state_file, data_file, stop, max_step=MAX_STEP, saved=SAVED):
    circuits = ROOT / "circuits"
    includes = "\n".join(f".include {circuits / name}.sp" for name in
                         ("khafe_clkrx", "khafe_phase", "khafe_rstsync", "khafe_div2",
                          "khafe_slicer", "khafe_deser", "khafe_retime"))
    lines = " ".join(CODE_BITS)
    bits = " ".join(f"b{name}" for name in CODE_BITS)
    return DECK.format(header=header, includes=includes, state_file=state_file,
                       data_file=data_file, stop=f"{stop:.4e}", max_step=f"{max_step:.1e}",
                       delay=f"{REGISTER_DELAY:.3e}", edge=f"{CODE_EDGE:.3e}",
                       bits=bits, lines=lines, conditions="\n".join(flop_conditions()),
                       saved=" ".join(saved), clock_sources=phasedeck.CLOCK_SOURCES)


DECK = '''Khafe code-step bench: both phase codes and selects stepped while the clock runs
* ---------------------------------------------------------------
* codesteps.sp    phase codes stepped on the running clock path
* ---------------------------------------------------------------
* Written by python3 -m khafe.codesteps; edit the generator, not the deck.
.include {header}
{includes}

* ---------------------------------------------------------------
* supply, reset and slicer inputs
* ---------------------------------------------------------------
* A fixed 50 mV input makes every slicer regenerate each cycle.
Vdd      vdd    0     {{vdd}}
Vrst     rst    0     pwl(0 {{vdd}} 0.4n {{vdd}} 0.42n 0)
Vcmx     cmx    0     {{vdd/2}}
Vinp     sp     0     {{vdd/2+25m}}
Vinn     sn     0     {{vdd/2-25m}}
Vzero    zero   0     0

* ---------------------------------------------------------------
* 8 GHz clock, 50 ohm and 50 fF per side
* ---------------------------------------------------------------
* The clocking bench's sources: both sides rest at the mean until the
* first edge, which crosses at 20 ps.
.param ckmean=0.35 ckhigh=0.55 cklow=0.15
{clock_sources}

* ---------------------------------------------------------------
* code and select registers
* ---------------------------------------------------------------
* The logic moves a code one step a word clock (four clk2g periods). The
* registers here step on every rising edge of the run's own clk2g, four
* 8 GHz periods apart, which keeps the run short and still settles each
* step. All fourteen lines change {delay} s after the clk2g crossing
* and ramp in {edge} s, together as a register's outputs do. The
* registers hold their first state while rst is high.
aread    [clk2g rst zero] [wclk wrst wzero]                   read
.model read adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-15 fall_delay=1e-15)
aregs    [wzero] wclk wrst [{bits}]                           regs
.model regs d_state(clk_delay={delay} reset_delay={delay} reset_state=0
+ state_file="{state_file}")
adrive   [{bits}]
+        [{lines}]                                            drive
.model drive dac_bridge(out_low=0 out_high={{vdd}} t_rise={edge} t_fall={edge})

* ---------------------------------------------------------------
* receive slice clocking, as in khafe_rx
* ---------------------------------------------------------------
* Loads as on the clocking bench: the three slicers, the dummy slicer
* on ckmb, six dividers, the deserialisers and the retimer. The trim and
* threshold DACs take no clock and are left out. Both skew trims sit at
* code 32.
Xseven   sp sn ckd  tpe tne qe qeb vdd 0                     khafe_slicer
Xsodd    sp sn ckdb tpo tno qo qob vdd 0                     khafe_slicer
Xsmon    sp sn ckm  tpm tnm qm qmb vdd 0                     khafe_slicer
Xckrx    ckp ckn ck vdd 0                                    khafe_clkrx
Xpdata   ck pd0 pd1 pd2 pd3 pd4 pd5 pds 0 0 0 0 0 vdd ckd ckdb vdd 0 khafe_phase
Xpmon    ck pm0 pm1 pm2 pm3 pm4 pm5 pms 0 0 0 0 0 vdd ckm ckmb vdd 0 khafe_phase
Xrsync   rst  ckd  ckdb rsd   vdd 0                         khafe_rstsync
Xdiv4    ckd  rsd ck4  ck4b  vdd 0                           khafe_div2
Xdiv2    ck4  rsd clk2g ck2b vdd 0                           khafe_div2
Xmdiv4   ckm  rsd ckm4 ckm4b vdd 0                           khafe_div2
Xmdiv2   ckm4 rsd ckm2 ckm2b vdd 0                           khafe_div2
Xdiv4x   ckdb rsd ck4x  ck4xb  vdd 0                         khafe_div2
Xmdiv4x  ckmb rsd ckm4x ckm4xb vdd 0                         khafe_div2
Xsmonx   vdd  cmx ckmb tpx tnx qx qxb vdd 0                  khafe_slicer
Xdeven   qe ck4b  clk2g d0 d1 d2 d3 vdd 0                    khafe_deser
Xdodd    qo ck4   clk2g d4 d5 d6 d7 vdd 0                    khafe_deser
Xdmon    qm ckm4b ckm2  mr0 mr1 mr2 mr3 vdd 0                khafe_deser
Xretime  mr0 mr1 mr2 mr3 ckm2 clk2g m0 m1 m2 m3 vdd 0        khafe_retime

* ---------------------------------------------------------------
* start states
* ---------------------------------------------------------------
{conditions}

.options klu chgtol=1e-16

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save {saved}
tran 0.5p {stop} 0 {max_step}
wrdata {data_file} {saved}
echo khafe_codesteps_done
.endc
.end
'''


# ---------------------------------------------------------------------------
# Pulses and edges
# ---------------------------------------------------------------------------

@dataclass
class Pulse:
    start: float
    end: float
    high: bool
    extreme: float

    @property
    def width(self):
        return self.end - self.start


def pulses(t, v, level):
    """Every whole pulse between two crossings of level, with its peak or trough."""
    t, v = waves.checked_wave(t, v)
    rises = waves.crossings(t, v, level, "rise")
    falls = waves.crossings(t, v, level, "fall")
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times, kind="stable")
    times, rising = times[order], rising[order]
    found = []
    for start, end, high in zip(times[:-1], times[1:], rising[:-1]):
        inside = (t > start) & (t < end)
        body = v[inside] if inside.any() else np.array([level])
        found.append(Pulse(float(start), float(end), bool(high),
                           float(body.max() if high else body.min())))
    return found


def near(times, marks, before, after):
    """True where a time lies within [mark - before, mark + after] of any mark."""
    times = np.asarray(times, dtype=float)
    hit = np.zeros(times.shape, dtype=bool)
    for mark in marks:
        hit |= (times >= mark - before) & (times <= mark + after)
    return hit


def wrapped(value, span):
    """value folded into [-span/2, span/2)."""
    return (value + span / 2) % span - span / 2


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    details: list = field(default_factory=list)


@dataclass
class Steps:
    """Register changes of a run, to name the step behind an edge."""
    times: np.ndarray = field(default_factory=lambda: np.zeros(0))
    states: list = field(default_factory=list)

    def name(self, time):
        index = int(np.searchsorted(self.times, time, side="right"))
        if index == 0 or not self.states:
            return "before the first step"
        old = self.states[min(index - 1, len(self.states) - 1)]
        new = self.states[min(index, len(self.states) - 1)]
        parts = []
        for label, code, select in (("data", 0, 1), ("monitor", 2, 3)):
            if old[code] != new[code]:
                parts.append(f"{label} code {old[code]} to {new[code]}")
            if old[select] != new[select]:
                parts.append(f"{label} select {old[select]} to {new[select]}")
        moved = ", ".join(parts) or "no change"
        return f"{(time - self.times[index - 1]) * 1e12:.0f} ps after step {index} ({moved})"


def phase_edges(name, t, v, vdd, selects, t_from, result, step_ps=STEP_PS,
                tolerance_ps=TOLERANCE_PS, steps=Steps()):
    """Rising-edge intervals of one 8 GHz phase, and its half-period jumps at the selects."""
    edges = waves.crossings(t, v, vdd / 2, "rise")
    edges = edges[edges >= t_from]
    if edges.size < 3:
        raise ValueError(f"{name} has fewer than three rising edges after {t_from:g} s")
    limit = (step_ps + tolerance_ps) * 1e-12
    starts, ends = edges[:-1], edges[1:]
    spans = np.zeros(starts.shape, dtype=bool)
    for mark in selects:
        spans |= (starts < mark) & (ends > mark)
    held = ~(near(starts, selects, 0, SELECT_WINDOW) | near(ends, selects, 0, SELECT_WINDOW)
             | spans)
    intervals = (ends - starts)[held]
    if intervals.size == 0:
        raise ValueError(f"{name} has no interval outside the select changes")
    deviation = intervals - PERIOD
    result.figures[f"{name}_edges"] = int(edges.size)
    result.figures[f"{name}_intervals"] = int(intervals.size)
    result.figures[f"{name}_interval_min_ps"] = float(intervals.min() * 1e12)
    result.figures[f"{name}_interval_max_ps"] = float(intervals.max() * 1e12)
    worst = int(np.argmax(np.abs(deviation)))
    if abs(deviation[worst]) > limit:
        at = float(starts[held][worst])
        result.misses.append(f"{name} rising interval of {intervals[worst] * 1e12:.2f} ps from "
                             f"{at * 1e9:.4f} ns, against {PERIOD * 1e12:.1f} ps "
                             f"+- {limit * 1e12:.1f} ps, {steps.name(at)}")
    out = np.flatnonzero(np.abs(deviation) > limit)
    for index in out:
        at = float(starts[held][index])
        result.details.append(f"{name} {intervals[index] * 1e12:.2f} ps from {at * 1e9:.4f} ns, "
                              f"{steps.name(at)}")
    result.figures[f"{name}_intervals_out"] = int(out.size)

    errors = []
    narrowest = np.inf
    falls = waves.crossings(t, v, vdd / 2, "fall")
    for mark in selects:
        before = edges[edges <= mark]
        after = edges[edges >= mark + SELECT_WINDOW]
        if before.size == 0 or after.size == 0:
            raise ValueError(f"{name} has no rising edge on both sides of the select change "
                             f"at {mark * 1e9:.4f} ns")
        shift = wrapped(after[0] - before[-1], PERIOD)
        error = abs(abs(shift) - PERIOD / 2)
        errors.append(error)
        if error > limit:
            result.misses.append(f"{name} moved {shift * 1e12:.2f} ps modulo a period at the "
                                 f"select change at {mark * 1e9:.4f} ns, against half a period "
                                 f"+- {limit * 1e12:.1f} ps")
        crossings = np.sort(np.concatenate([edges, falls]))
        inside = crossings[(crossings >= before[-1]) & (crossings <= after[0])]
        if inside.size >= 2:
            narrowest = min(narrowest, float(np.diff(inside).min()))
    if selects:
        result.figures[f"{name}_select_error_ps"] = float(max(errors) * 1e12)
        result.figures[f"{name}_select_pulse_min_ps"] = float(narrowest * 1e12)
    return edges


def half_rate_pulses(name, t, v, vdd, selects, t_from, result, step_ps=STEP_PS,
                     tolerance_ps=TOLERANCE_PS, steps=Steps()):
    """Width and swing of every pulse of clk2g or ckm2."""
    found = [pulse for pulse in pulses(t, v, vdd / 2) if pulse.start >= t_from]
    if len(found) < 4:
        raise ValueError(f"{name} has fewer than four whole pulses after {t_from:g} s")

    # A pulse spans two 8 GHz intervals, and a code step that lands while edges are
    # in the line can split over both, so each pulse gets the sum of their limits.
    limit = 2 * (step_ps + tolerance_ps) * 1e-12
    nominal = HALF_RATE / 2
    widths = np.array([pulse.width for pulse in found])
    moved = np.zeros(widths.shape, dtype=bool)
    for mark in selects:
        moved |= np.array([pulse.end >= mark and pulse.start <= mark + SELECT_REACH
                           for pulse in found])
    held_error = np.abs(widths[~moved] - nominal)
    result.figures[f"{name}_pulses"] = len(found)
    result.figures[f"{name}_width_min_ps"] = float(widths.min() * 1e12)
    result.figures[f"{name}_width_max_ps"] = float(widths.max() * 1e12)
    result.figures[f"{name}_width_error_ps"] = float(held_error.max() * 1e12)
    shortest = nominal - PERIOD / 2 - limit
    longest = nominal + PERIOD / 2 + limit
    wrong_held = ~moved & (np.abs(widths - nominal) > limit)
    wrong_moved = moved & ((widths < shortest) | (widths > longest))
    for wrong, against in ((wrong_held, f"{nominal * 1e12:.1f} ps +- {limit * 1e12:.1f} ps"),
                           (wrong_moved, f"{shortest * 1e12:.1f} to {longest * 1e12:.1f} ps "
                                         f"beside a select change")):
        if wrong.any():
            index = np.flatnonzero(wrong)
            worst = int(index[np.argmax(np.abs(widths[index] - nominal))])
            pulse = found[worst]
            result.misses.append(f"{name} has {index.size} pulses outside {against}, the worst "
                                 f"a {'high' if pulse.high else 'low'} pulse of "
                                 f"{widths[worst] * 1e12:.2f} ps at {pulse.start * 1e9:.4f} ns, "
                                 f"{steps.name(pulse.start)}")
            for each in index:
                result.details.append(f"{name} {widths[each] * 1e12:.2f} ps from "
                                      f"{found[each].start * 1e9:.4f} ns, "
                                      f"{steps.name(found[each].start)}")
    result.figures[f"{name}_pulses_out"] = int(np.count_nonzero(wrong_held | wrong_moved))

    highs = [pulse.extreme for pulse in found if pulse.high]
    lows = [pulse.extreme for pulse in found if not pulse.high]
    if not highs or not lows:
        raise ValueError(f"{name} lacks a high or a low pulse")
    result.figures[f"{name}_high_min_pct"] = float(100 * min(highs) / vdd)
    result.figures[f"{name}_low_max_pct"] = float(100 * max(lows) / vdd)
    short = [pulse for pulse in found if (pulse.extreme < (1 - SWING) * vdd if pulse.high
                                          else pulse.extreme > SWING * vdd)]
    if short:
        worst = max(short, key=lambda pulse: abs(pulse.extreme - (vdd if pulse.high else 0)))
        result.misses.append(f"{name} has {len(short)} pulses short of their rail by more than "
                             f"{SWING:.0%} of vdd, the worst a "
                             f"{'high' if worst.high else 'low'} pulse at "
                             f"{worst.start * 1e9:.4f} ns reaching {worst.extreme * 1e3:.1f} mV")


def chain_offsets(data_edges, monitor_edges):
    """ckm2 rising edges and their delay from the latest clk2g rising edge before each."""
    index = np.searchsorted(data_edges, monitor_edges, side="right") - 1
    keep = index >= 0
    return monitor_edges[keep], monitor_edges[keep] - data_edges[index[keep]]


def chain_relation(t, clk2g, ckm2, vdd, before, after, result, step_ps=STEP_PS,
                   tolerance_ps=TOLERANCE_PS):
    """ckm2 against clk2g in the hold before the steps and in the hold after them."""
    data = waves.crossings(t, clk2g, vdd / 2, "rise")
    monitor = waves.crossings(t, ckm2, vdd / 2, "rise")
    times, offsets = chain_offsets(data, monitor)
    figures = []
    for name, (start, stop) in (("before", before), ("after", after)):
        chosen = offsets[(times >= start) & (times <= stop)]
        if chosen.size < 2:
            raise ValueError(f"fewer than two ckm2 edges in the hold {name} the steps "
                             f"({start:g} to {stop:g} s)")
        if np.ptp(chosen) > 2e-12:
            raise ValueError(f"ckm2 against clk2g wanders by {np.ptp(chosen) * 1e12:.2f} ps in "
                             f"the hold {name} the steps")
        figures.append(float(np.median(chosen)))
        result.figures[f"monitor_offset_{name}_ps"] = figures[-1] * 1e12
    slip = wrapped(figures[1] - figures[0], HALF_RATE)
    result.figures["monitor_slip_ps"] = slip * 1e12
    limit = (step_ps + tolerance_ps) * 1e-12
    if abs(slip) > limit:
        result.misses.append(f"ckm2 moved {slip * 1e12:.2f} ps against clk2g between the holds "
                             f"before and after the steps, at equal codes and selects "
                             f"({PERIOD * 1e12:.0f} ps is one 8 GHz edge)")
    return times, offsets


def relation_jumps(times, offsets, selects, t_from, limit=PERIOD / 4):
    """Where ckm2 against clk2g jumps between neighbouring edges, select changes aside.

    A code step moves it by a few ps and a lost or extra 8 GHz edge by 125 ps.
    """
    jumps = []
    for k in range(1, len(times)):
        if times[k - 1] < t_from:
            continue
        change = wrapped(offsets[k] - offsets[k - 1], HALF_RATE)
        if abs(change) > limit:
            if not near([times[k]], selects, HALF_RATE, 2 * HALF_RATE)[0]:
                jumps.append((float(times[k]), float(change)))
    return jumps


def code_changes(t, v, vdd, t_from=0.0):
    changes = waves.crossings(t, v, vdd / 2, "both")
    return changes[changes >= t_from]


def read_run(path):
    return spice.read_wrdata(path, SAVED)


def measure(data, vdd, states):
    """All figures and misses of one run's waves."""
    t = data["time"]
    result = Result()
    wave = {name: data[f"v({name})"] for name in
            ("ckd", "ckdb", "ckm", "ckmb", "clk2g", "ckm2", "pd0", "pds", "pm0", "pms")}

    # register activity
    data_selects = list(code_changes(t, wave["pds"], vdd))
    monitor_selects = list(code_changes(t, wave["pms"], vdd))
    data_steps = code_changes(t, wave["pd0"], vdd)
    monitor_steps = code_changes(t, wave["pm0"], vdd)
    expected = {name: sum(1 for a, b in zip(states[:-1], states[1:]) if a[k] != b[k])
                for k, name in enumerate(("data", "data_select", "monitor", "monitor_select"))}
    for name, found in (("data", data_steps), ("data_select", data_selects),
                        ("monitor", monitor_steps), ("monitor_select", monitor_selects)):
        result.figures[f"{name}_changes"] = len(found)
        if len(found) != expected[name]:
            raise ValueError(f"{name} lines changed {len(found)} times, the schedule has "
                             f"{expected[name]}; the registers did not follow clk2g")

    # checks start on the second clk2g rising edge after the reset
    rises = waves.crossings(t, wave["clk2g"], vdd / 2, "rise")
    rises = rises[rises > RESET_END]
    if rises.size < 2:
        raise ValueError("clk2g has fewer than two rising edges after the reset")
    t_from = float(rises[1])
    steps = Steps(rises + REGISTER_DELAY, states)

    for name in PHASES:
        selects = data_selects if name.startswith("ckd") else monitor_selects
        phase_edges(name, t, wave[name], vdd, selects, t_from, result, steps=steps)
    half_rate_pulses("clk2g", t, wave["clk2g"], vdd, data_selects, t_from, result, steps=steps)
    half_rate_pulses("ckm2", t, wave["ckm2"], vdd, monitor_selects, t_from, result, steps=steps)

    # chain relation in the two holds
    first = min(data_steps[0], monitor_steps[0])
    last = max(data_selects[-1], monitor_selects[-1])
    before = (t_from, first)
    after = (last + 2 * HALF_RATE, t[-1])
    times, offsets = chain_relation(t, wave["clk2g"], wave["ckm2"], vdd, before, after, result)
    for at, change in relation_jumps(times, offsets, data_selects + monitor_selects, t_from):
        result.notes.append(f"ckm2 against clk2g jumps {change * 1e12:.2f} ps at "
                            f"{at * 1e9:.4f} ns, away from any select change")
    marks = sorted(data_selects + monitor_selects)
    for first, second in zip(marks[0::2], marks[1::2]):
        before_pair = offsets[times < first]
        after_pair = offsets[times > second + 2 * HALF_RATE]
        if before_pair.size and after_pair.size:
            change = wrapped(after_pair[0] - before_pair[-1], HALF_RATE)
            result.notes.append(f"the select changes at {first * 1e9:.4f} and "
                                f"{second * 1e9:.4f} ns move ckm2 against clk2g by "
                                f"{change * 1e12:.2f} ps")
    result.figures["misses"] = len(result.misses)
    return result


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def cpu_minutes():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(use.ru_utime + use.ru_stime for use in used) / 60


def run_corner(corner, folder, hold=HOLD, max_step=MAX_STEP, reuse=False):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    header, vdd = corner_header(corner, folder)
    states = schedule(hold)
    (folder / "codesteps_states.txt").write_text(state_file_text(states))
    data_file = folder / "codesteps.txt"
    deck = folder / "codesteps.sp"
    deck.write_text(deck_text(header, "codesteps_states.txt", data_file.name,
                              stop_time(states), max_step))
    spent = cpu_minutes()
    reused = reuse and data_file.is_file()
    if not reused:
        spice.run(deck, folder, timeout_s=TIMEOUT_S)
    data = read_run(data_file)
    result = measure(data, vdd, states)
    if reused:
        result.notes.append(f"waves of an earlier run measured again from {data_file}")
    else:
        result.figures["cpu_minutes"] = cpu_minutes() - spent
    (folder / "codesteps_out.txt").write_text("".join(f"{line}\n" for line in result.details))
    return result


# ---------------------------------------------------------------------------
# Probe of one step
# ---------------------------------------------------------------------------

def line_bits(path=ROOT / "circuits" / "khafe_phase.sp"):
    """Stages that each code bit loads, read from the phase delay's switches."""
    stages = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Ns") and words[2].startswith("p"):
            stages.setdefault(words[2], []).append(int(words[0][2:].split("_")[0]))
    if sorted(stages) != [f"p{bit}" for bit in range(6)]:
        raise ValueError(f"{path} does not switch every code bit p0 to p5")
    return stages


def edge_stages(t, data, prefix, output_edge, vdd):
    """Crossings of one rising output edge at each loaded stage, stage 0 first.

    The output rises after the last stage rises, and the stages alternate, so the
    hops run backwards from the output and never take an edge of another period.
    """
    times = []
    latest = output_edge
    for stage in range(31, -1, -1):
        edge = "rise" if stage % 2 else "fall"
        found = waves.crossings(t, data[f"v({prefix}.n{stage})"], vdd / 2, edge)
        found = found[found < latest]
        if found.size == 0:
            raise ValueError(f"no {edge} of {prefix}.n{stage} before {latest:g} s")
        latest = float(found[-1])
        times.append(latest)
    return times[::-1]


def probe(corner, folder, path, start, end, max_step=MAX_STEP):
    """One code step on the running clock, with every stage of the stepped line saved.

    Prints each output edge near the step, its interval, and how far along the
    line it had gone when the code lines crossed mid-level.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    header, vdd = corner_header(corner, folder)
    output, prefix, column, line = (("ckd", "xpdata", 0, "pd0") if path == "data" else
                                    ("ckm", "xpmon", 2, "pm0"))
    if abs(start - end) != 1:
        raise ValueError("a probe takes one step of one code")
    def held(code):
        state = [0, 0, CODES - 1, 0]
        state[column] = code
        return tuple(state)

    states = [held(start)] * 3 + [held(end)] * 3
    saved = [f"v({output})", f"v({line})", "v(clk2g)"]
    saved += [f"v({prefix}.n{stage})" for stage in range(32)]
    (folder / "codesteps_states.txt").write_text(state_file_text(states))
    deck = folder / "probe.sp"
    deck.write_text(deck_text(header, "codesteps_states.txt", "probe.txt", stop_time(states),
                              max_step, saved))
    spice.run(deck, folder, timeout_s=TIMEOUT_S)
    data = spice.read_wrdata(folder / "probe.txt", saved)
    t = data["time"]

    change = code_changes(t, data[f"v({line})"], vdd)
    if change.size != 1:
        raise ValueError(f"{line} changed {change.size} times in the probe, not once")
    change = float(change[0])
    bits = [f"p{bit}" for bit in range(6) if ((start ^ end) >> bit) & 1]
    loads = line_bits()
    print(f"{corner} {path} code {start} to {end} at {change * 1e9:.4f} ns, bits "
          + ", ".join(f"{bit} on stages {' '.join(map(str, loads[bit]))}" for bit in bits))
    edges = waves.crossings(t, data[f"v({output})"], vdd / 2, "rise")
    chosen = edges[(edges > change - 3 * PERIOD) & (edges < change + 8 * PERIOD)]
    for previous, edge in zip(chosen[:-1], chosen[1:]):
        reached = sum(1 for time in edge_stages(t, data, prefix, edge, vdd) if time <= change)
        place = ("had left the line" if reached == 32 else
                 "had not entered" if reached == 0 else f"was past stage {reached - 1}")
        print(f"{corner} {output} edge at {edge * 1e9:.4f} ns, interval "
              f"{(edge - previous) * 1e12:.2f} ps, at the change it {place}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


def show(corner, result):
    for note in result.notes:
        print(f"{corner}: note: {note}")
    for miss in result.misses:
        print(f"{corner}: miss: {miss}")
    for name, value in result.figures.items():
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        print(f"{corner}.{name} = {text}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Khafe phase codes stepped on the running clock")
    parser.add_argument("corners", nargs="+", choices=("tt", "ss", "ff"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "codesteps"))
    parser.add_argument("--hold", type=int, default=HOLD)
    parser.add_argument("--reuse", action="store_true",
                        help="measure a corner's earlier waves again where they exist")
    parser.add_argument("--probe", nargs=3, metavar=("PATH", "FROM", "TO"),
                        help="one step of the data or monitor code, every stage saved")
    args = parser.parse_args(argv)

    if args.probe:
        path, start, end = args.probe[0], int(args.probe[1]), int(args.probe[2])
        if path not in ("data", "monitor"):
            parser.error("the probe's path is data or monitor")
        for corner in args.corners:
            probe(corner, Path(args.folder) / f"probe_{corner}_{path}_{start}_{end}", path,
                  start, end)
        return 0

    failed = 0
    for corner in args.corners:
        print(f"{corner}: running, ngspice log in {Path(args.folder) / corner}", flush=True)
        try:
            result = run_corner(corner, Path(args.folder) / corner, args.hold,
                                reuse=args.reuse)
        except (spice.SpiceError, ValueError, FileNotFoundError) as error:
            print(f"{corner}: error: {error}", flush=True)
            failed += 1
            continue
        show(corner, result)
        failed += bool(result.misses)
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# delaymargin.py    model eye and margin against the tap delay code
# ---------------------------------------------------------------------------

import argparse
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from khafe.corner import corner_header, leaf_netlist
from khafe.model import stateye, tables as block_tables
from khafe.model.link import Codes, PULSE_SPAN, PULSE_STEP
from khafe.model.tables import UI
from khafe.train import MAIN_TARGET, preset_peak

ROOT       = Path(__file__).resolve().parent.parent
CODES      = 32
GUARD      = 2                     # codes the trained code keeps from either end
WITHIN     = 0.03                  # UI of margin that counts as the best code's
CURSORS    = np.arange(-2, 13)     # cursors the fit weighs, pre-cursors first
TRIALS     = np.arange(-8, 9) / 16 # main-cursor instants around the preset peak, UI
TAP_FULL   = 31
PHASE_AT   = 8e9
PLOT       = ROOT / "doc" / "delay_margin.png"


def cpu_minutes():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(use.ru_utime + use.ru_stime for use in used) / 60


# ---------------------------------------------------------------------------
# Taps equalised at one delay code
# ---------------------------------------------------------------------------

def fitted_taps(unit, t, instant):
    """Tap codes whose cursors best fit a lone main cursor at instant, least squares.

    unit holds each tap's pulse per tap code, rows tap 0 to 4. The fit is scaled so
    that the main tap (tap 1) sits at the training's target code, or lower when
    another tap would pass full code, and then rounded to the tap codes.
    """
    times = instant + UI * CURSORS
    matrix = np.array([np.interp(times, t, row) for row in unit]).T
    target = (CURSORS == 0).astype(float)
    weights = np.linalg.lstsq(matrix, target, rcond=None)[0]
    if not weights[1] > 0:
        return None
    scale = min(MAIN_TARGET / weights[1], TAP_FULL / np.max(np.abs(weights)))
    return tuple(int(code) for code in np.clip(np.rint(weights * scale), -TAP_FULL, TAP_FULL))


def distortion(unit, t, instant, taps):
    """Sum of the residual cursors' magnitudes over the main cursor, at instant.

    Every cursor of the kept pulse counts, so a long tail is not left out.
    """
    pulse = np.asarray(taps, dtype=float) @ unit
    indices = stateye.cursor_range(t, instant)
    cursors = stateye.cursors_at(t, pulse, instant, indices)
    main = cursors[indices == 0][0]
    if not main > 0:
        return np.inf
    return float(np.sum(np.abs(cursors[indices != 0])) / main)


def equalised(tables, delay, t):
    """Taps of the least distorted fit over the trial instants around the preset peak."""
    unit = []
    for tap in range(5):
        one = [0] * 5
        one[tap] = TAP_FULL
        unit.append(tables.pulse(delay, one, t) / TAP_FULL)
    unit = np.array(unit)
    peak = preset_peak(tables, delay, t)
    best = None
    for trial in TRIALS:
        instant = peak + trial * UI
        taps = fitted_taps(unit, t, instant)
        if taps is None:
            continue
        figure = distortion(unit, t, instant, taps)
        if best is None or figure < best[0]:
            best = (figure, taps)
    if best is None:
        raise ValueError(f"delay code {delay}: no fit gives a positive main tap")
    return best[1]


@dataclass
class Point:
    delay: int
    phase_ps: float
    taps: tuple
    height_mv: float
    width_ui: float
    margin_ui: float


def phase_delay_ps(tables, delay):
    """8 GHz phase delay of the first cell (tap node 1 over tap node 0) in the tables."""
    index = int(np.searchsorted(tables.delay_codes, delay))
    at = int(np.argmin(np.abs(tables.f - PHASE_AT)))
    ratio = tables.line[index, 1, :at + 1] / tables.line[index, 0, :at + 1]
    phase = np.unwrap(np.angle(ratio))
    return float(-(phase[-1] - 2 * np.pi * np.round(phase[0] / (2 * np.pi)))
                 / (2 * np.pi * tables.f[at]) * 1e12)


def code_point(tables, delay):
    """Eye and margin at one delay code with the taps equalised there, trims centred."""
    t = np.arange(0.0, PULSE_SPAN, PULSE_STEP)
    codes = Codes(delay=delay, taps=equalised(tables, delay, t))
    opening = stateye.model_eye(tables, codes)
    if opening.height > 0:
        margin, _ = stateye.timing_margin(tables, codes,
                                          instants=(opening.centre, opening.centre))
    else:
        margin = 0.0
    return Point(delay, phase_delay_ps(tables, delay), codes.taps, 1e3 * opening.height,
                 opening.width, margin)


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

@dataclass
class Summary:
    best: int             # code of the largest margin, ties to the middle of the tie
    margin_ui: float
    near_low: int         # lowest and highest code within WITHIN of the best margin
    near_high: int
    inside: bool          # best code at least GUARD codes from either end


def summary(margins, guard=GUARD, within=WITHIN):
    """Best delay code and the codes near it, from the margin at every code."""
    values = np.asarray(margins, dtype=float)
    if values.shape != (CODES,):
        raise ValueError(f"a margin for each of the {CODES} delay codes is needed")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("margins must be finite and not negative")
    top = float(values.max())
    if not top > 0:
        raise ValueError("no delay code opens the eye")
    tied = np.flatnonzero(values == top)
    best = int(tied[(len(tied) - 1) // 2])
    near = np.flatnonzero(values >= top - within)
    return Summary(best, top, int(near[0]), int(near[-1]),
                   guard <= best <= CODES - 1 - guard)


# ---------------------------------------------------------------------------
# Corner run and plot
# ---------------------------------------------------------------------------

def corner_points(corner, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, vdd = corner_header(corner, folder)
    netlist = leaf_netlist(folder)
    tables = block_tables.build(header, netlist, folder / "tables", corner, vdd, phase=False)
    tables.save(folder / "tables.npz")
    return [code_point(tables, delay) for delay in range(CODES)], tables.noise_mv


def margin_png(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from khafe.plots import save_small

    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, points in results.items():
        ax.plot([point.delay for point in points], [point.margin_ui for point in points],
                marker="o", markersize=3, linewidth=0.8, label=corner)
    for code in (GUARD, CODES - 1 - GUARD):
        ax.axvline(code, color="grey", linewidth=0.6, linestyle="--")
    ax.set_xlim(-0.5, CODES - 0.5)
    ax.set_ylim(bottom=0)
    ax.set_xlabel("delay code")
    ax.set_ylabel("timing margin at 1e-12 (UI)")
    ax.legend(fontsize=8)
    ax.grid(True, linewidth=0.3)
    fig.tight_layout()
    save_small(fig, path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Khafe model margin at every delay code")
    parser.add_argument("corners", nargs="+", choices=("tt", "ss", "ff"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "delaymargin"))
    parser.add_argument("--plot", default=str(PLOT))
    args = parser.parse_args(argv)

    results = {}
    for corner in args.corners:
        points, noise = corner_points(corner, Path(args.folder) / corner)
        results[corner] = points
        print(f"{corner}: noise {noise:.2f} mV rms", flush=True)
        for point in points:
            print(f"{corner} code {point.delay:2d}  phase {point.phase_ps:5.1f} ps  taps "
                  f"{' '.join(f'{tap:3d}' for tap in point.taps)}  eye {point.height_mv:6.1f} mV "
                  f"{point.width_ui:.3f} UI  margin {point.margin_ui:.3f} UI", flush=True)
        result = summary([point.margin_ui for point in points])
        print(f"{corner} best code {result.best}, margin {result.margin_ui:.3f} UI, codes "
              f"{result.near_low} to {result.near_high} within {WITHIN} UI, "
              f"{'inside' if result.inside else 'not inside'} the guard of {GUARD} codes",
              flush=True)
    margin_png(results, args.plot)
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

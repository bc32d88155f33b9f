# ---------------------------------------------------------------------------
# loop_cases.py    logic bench cases against the link model
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from typing import Callable

import numpy as np

from khafe import prbs, train
from khafe.lane import TX_START
from khafe.model.link import CLOCK_EDGE, PULSE_SPAN, PULSE_STEP, Codes, Link
from khafe.model.tables import UI, reference_tables

# ---------------------------------------------------------------------------
# Bench lane
# ---------------------------------------------------------------------------

CHANNEL_GAIN   = 0.09
CHANNEL_POLES  = (4e9, 12e9)
CHANNEL_DELAY  = 300e-12
PHASE_STEP     = 1.2e-12      # 52 codes a UI, a span of 1.2 UI
DATA_CENTRE    = 22           # data eye centre code at select 0
ODD_SKEW       = 1e-12
SKEW_STEP      = 0.6e-12      # data skew trim, the largest step allowed at ss
MONITOR_SKEW   = 4e-12
TRIM_STEP_MV   = 1.75
THRESHOLD_STEP_MV = 1.9
NOISE_MV       = 1.0
DELAY_SPREAD   = (54e-12, 85e-12)   # tap delay at codes 0 and 31, as at ss
ECHO           = 0.35         # reflection that favours a tap delay near one UI
ECHO_DELAY     = 2 * UI

# Short dwells for cases that start from preloaded registers
SHORT_DWELLS = [[train.A_DWELL_TRIM, 32], [train.A_DWELL_PHASE, 8], [train.A_DWELL_SCAN, 8],
                [train.A_DWELL_ALIGN, 4], [train.A_DWELL_LMS, 8], [train.A_LMS_BLOCKS, 300]]

# Tolerances
PHASE_TOLERANCE_UI = 0.10     # trained instant against the model's eye centre
TRIM_TOLERANCE     = 2        # codes
DELAY_TOLERANCE    = 0.10     # eye width lost against the exhaustive best, share of the best
MIN_OPENING_MV     = 3.0      # noise-free opening that counts as an error-free eye
MAX_MEAN_SHIFT     = 0.5      # eye scan edges against the model, mean over phases, steps
SCAN_WIDTH_CODES   = 2        # joined scan eye width against the model's, phase codes
SCAN_HEIGHT_STEPS  = 2        # joined scan eye height against the model's, threshold steps
SPACING_BUDGET_UI  = 0.03     # even against odd instant, architecture section 4
MON_CENTRE_UI      = 0.035    # monitor instant against its own eye centre after a select swap

NOMINAL_OFFSETS_MV = {"even": 20.0, "odd": -20.0, "mon": 20.0}


def bench_tables(gain=CHANNEL_GAIN, data_centre=DATA_CENTRE, delays=None, noise_mv=NOISE_MV,
                 echo=0.0, monitor_shift=0.0, phase_step=PHASE_STEP, odd_skew=ODD_SKEW,
                 monitor_select_skew=0.0, skew_share=0.5):
    """Reference tables behind a two-pole channel, with skewed slicers and scaled DACs.

    delays, if given, is the tap delay at codes 0 and 31, spread linearly over the codes.
    echo adds a reflection of that size two UI after the main path. monitor_shift moves
    the monitor's phase table against the data's, in s. odd_skew is the odd instant's
    lead over one UI after the even at select 0; the select swaps the data line's two
    phases, which turns it round at select 1. The monitor's select moves its instant
    by one UI plus monitor_select_skew. A skew trim step delays the even slicer's
    phase at select 0 by skew_share of SKEW_STEP and advances the other phase by the
    rest.
    """
    def channel(f):
        response = gain * np.exp(-2j * np.pi * f * CHANNEL_DELAY)
        response = response * (1 + echo * np.exp(-2j * np.pi * f * ECHO_DELAY))
        for pole in CHANNEL_POLES:
            response = response / (1 + 1j * f / pole)
        return response

    tables = reference_tables(channel_transfer=channel, noise_mv=noise_mv)
    if delays is not None:
        taps = np.arange(5)
        per_code = np.linspace(delays[0], delays[1], 32)
        tables.line = np.exp(-2j * np.pi * tables.f[None, None, :] * taps[None, :, None]
                             * per_code[:, None, None])

    # centre the data eye on the asked code
    peak = train.preset_peak(tables, 16)
    start = np.mod(peak - (CLOCK_EDGE - TX_START) - data_centre * phase_step, UI)
    codes = np.arange(64)
    even = start + phase_step * codes
    monitor = even + MONITOR_SKEW + monitor_shift
    tables.phase = {"data_even": np.vstack([even, even + UI + odd_skew]),
                    "data_odd": np.vstack([even + UI + odd_skew, even + 2 * UI]),
                    "monitor": np.vstack([monitor, monitor + UI + monitor_select_skew])}
    tables.skew = SKEW_STEP * (codes - 32.0) * np.array([[skew_share], [skew_share - 1.0]])
    tables.trim_mv = TRIM_STEP_MV * (codes - 32.0)
    tables.threshold_mv = THRESHOLD_STEP_MV * (codes - 32.0)
    return tables


# ---------------------------------------------------------------------------
# Model truths
# ---------------------------------------------------------------------------

@dataclass
class Cursors:
    lowest: int
    cursors: np.ndarray


class Truth:
    """Noise-free model answers for the codes a case ends with."""

    def __init__(self, tables, link_options=None):
        self.tables = tables
        self.link = Link(tables, noise=False, **(link_options or {}))
        self.symbols = 2.0 * prbs.prbs7(127).astype(float) - 1.0
        self.t = np.arange(0.0, PULSE_SPAN, PULSE_STEP)
        self.pulses = {}

    def pulse(self, codes):
        key = (codes.delay, tuple(codes.taps))
        if key not in self.pulses:
            self.pulses[key] = self.tables.pulse(codes.delay, list(codes.taps), self.t)
        return self.pulses[key]

    def samples(self, pulse, offset):
        """Values at every PRBS position, the cursors and their first index.

        Position n samples n UI + offset after the start of symbol 0.
        """
        lowest = int(np.ceil((self.t[0] - offset) / UI - 1e-9))
        highest = int(np.floor((self.t[-1] - offset) / UI + 1e-9))
        cursors = np.interp(offset + UI * np.arange(lowest, highest + 1), self.t, pulse)
        period = self.symbols.size
        index = (np.arange(period)[:, None] - lowest - np.arange(cursors.size)) % period
        return self.symbols[index] @ cursors, Cursors(lowest, cursors)

    def opening(self, pulse, offset, level, main=None):
        """Smallest distance of a sample from the level, signed by its main symbol, in V.

        main is the absolute cursor index of the decided bit; by default the largest.
        """
        values, state = self.samples(pulse, offset)
        if main is None:
            main = state.lowest + int(np.argmax(np.abs(state.cursors)))
        polarity = np.sign(state.cursors[main - state.lowest])
        wanted = polarity * self.symbols[(np.arange(self.symbols.size) - main) % self.symbols.size]
        return float(np.min((values - level) * wanted)), main

    def data_opening(self, codes, phase=None, sel=None):
        """Worse of the even and odd openings at a data phase (the codes' own by default)."""
        phase = codes.phase_data if phase is None else phase
        sel = codes.sel_data if sel is None else sel
        moved = Codes(**{**codes.__dict__, "phase_data": phase, "sel_data": sel})
        even, odd, _ = self.link.sample_offsets(moved)
        level_even, level_odd, _ = self.link.levels(moved)
        pulse = self.pulse(codes)
        return min(self.opening(pulse, even, level_even)[0],
                   self.opening(pulse, odd, level_odd)[0])

    def eye_centre(self, pulse, instant, level):
        """Middle of the open instants around an instant, on a 0.5 ps grid, or None."""
        grid = instant + np.arange(-UI, UI, 0.5e-12)
        open_ = np.array([self.opening(pulse, time, level)[0] > 0 for time in grid])
        middle = np.argmin(np.abs(grid - instant))
        if not open_[middle]:
            return None
        left = middle
        while left > 0 and open_[left - 1]:
            left -= 1
        right = middle
        while right < grid.size - 1 and open_[right + 1]:
            right += 1
        return 0.5 * (grid[left] + grid[right])

    def instant_error_ui(self, codes, path="data"):
        """Distance of a slicer's instant from the nearest eye centre, in UI.

        The centre is the middle of the open instants around it at the codes' taps and
        level.
        """
        pulse = self.pulse(codes)
        even, odd, monitor = self.link.sample_offsets(codes)
        level_even, _, _ = self.link.levels(codes)
        if path == "data":
            instant, level = even, level_even
        else:
            instant, level = monitor, 0.0
        centre = self.eye_centre(pulse, instant, level)
        if centre is None:
            return float("inf")
        return abs(instant - centre) / UI

    def data_midpoint_ui(self, codes):
        """Signed mean of the even and odd instants' offsets from their eye centres, in UI.

        None where either instant sits in a closed eye.
        """
        pulse = self.pulse(codes)
        even, odd, _ = self.link.sample_offsets(codes)
        level_even, level_odd, _ = self.link.levels(codes)
        offsets = []
        for instant, level in ((even, level_even), (odd, level_odd)):
            centre = self.eye_centre(pulse, instant, level)
            if centre is None:
                return None
            offsets.append((instant - centre) / UI)
        return 0.5 * (offsets[0] + offsets[1])

    def slip(self, codes, monitor_lag_bits=0):
        """Slip that pairs the monitor's decided bit with the data's even bit, in monitor bits."""
        pulse = self.pulse(codes)
        even, _, monitor = self.link.sample_offsets(codes)
        _, main_even = self.opening(pulse, even, 0.0)
        _, main_mon = self.opening(pulse, monitor, 0.0)
        twice = main_even - main_mon - monitor_lag_bits
        return twice / 2

    def contour(self, codes):
        """Error-free threshold codes [low, high] of the monitor at each phase, or None.

        The scan checks the monitor's own PRBS, so at each phase the decided bit is the
        one with the largest cursor there, and it must not be inverted. A phase that is
        clean at both threshold rails has no eye.
        """
        pulse = self.pulse(codes)
        thresholds = np.arange(64)
        answer = []
        for phase in range(64):
            moved = Codes(**{**codes.__dict__, "phase_mon": phase})
            _, _, offset = self.link.sample_offsets(moved)
            values, state = self.samples(pulse, offset)
            main = state.lowest + int(np.argmax(np.abs(state.cursors)))
            wanted = self.symbols[(np.arange(self.symbols.size) - main) % self.symbols.size]
            steps = self.tables.threshold_mv - self.tables.threshold_mv[moved.threshold]
            levels = self.link.levels(moved)[2] + 1e-3 * steps
            ones, zeros = values[wanted > 0], values[wanted < 0]
            clean = (levels < ones.min()) & (levels > zeros.max())
            if state.cursors[main - state.lowest] < 0 or (clean[0] and clean[-1]):
                clean[:] = False
            answer.append([int(thresholds[clean][0]), int(thresholds[clean][-1])]
                          if clean.any() else None)
        return answer

    def trained_codes(self, delay, dlev_mv, data_phase=None, sel=0, iterations=3):
        """Zero-forcing taps at dLev, the data phase at the eye centre and the monitor on it.

        The phases are the codes nearest the zero-forcing pulse's peak.
        """
        instant = train.preset_peak(self.tables, delay, self.t)
        for _ in range(iterations):
            taps = np.clip(np.rint(train.zero_forcing(self.tables, delay, instant, dlev_mv,
                                                      self.t)), -31, 31).astype(int)
            codes = Codes(delay=delay, taps=taps)
            pulse = self.pulse(codes)
            instant = float(self.t[int(np.argmax(pulse))])
        base = CLOCK_EDGE - TX_START

        def nearest(path):
            table = self.tables.phase[path][sel] + base
            distance = np.abs(np.mod(table - instant + UI / 2, UI) - UI / 2)
            return int(np.argmin(distance))

        data = nearest("data_even") if data_phase is None else data_phase
        return Codes(delay=delay, taps=taps, phase_data=data, sel_data=sel,
                     phase_mon=nearest("monitor"), sel_mon=sel)


# ---------------------------------------------------------------------------
# Register preloads
# ---------------------------------------------------------------------------

def tap_field(tap):
    return (1 << 5 | -tap) if tap < 0 else tap


def preload(codes, slip=0):
    """Bus writes that load a code set ahead of a start from registers."""
    writes = [[train.A_DELAY, codes.delay]]
    writes += [[train.A_TAP + i, tap_field(tap)] for i, tap in enumerate(codes.taps)]
    writes += [[train.A_TRIM_EVEN, codes.trim_even], [train.A_TRIM_ODD, codes.trim_odd],
               [train.A_TRIM_MON, codes.trim_mon], [train.A_THRESHOLD, codes.threshold],
               [train.A_PHASE_DATA, codes.phase_data | codes.sel_data << 8],
               [train.A_PHASE_MON, codes.phase_mon | codes.sel_mon << 8],
               [train.A_SLIP, slip & 0x7F], [train.A_SKEW, codes.skew]]
    return writes


def result_codes(result):
    return Codes(**result.codes)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

@dataclass
class Case:
    name: str
    tables: object
    spec: dict
    check: Callable          # (case, result) -> list of (name, passed, reason)
    truth: Truth = None
    data: dict = None


def spec(name, runs, writes=(), link=None, max_words=1 << 22, contour=True, script=(),
         stuck=None):
    return {"name": name, "link": link or {}, "writes": list(writes), "runs": runs,
            "max_words": max_words, "contour": contour, "script": list(script),
            "stuck": stuck}


def finished_clean(result):
    """Reason the runs did not all end done and unflagged, or None."""
    for run in result.runs:
        if not run.finished:
            return f"step {run.start_step} did not finish in {run.words} words"
        if run.failed or run.flags:
            return f"step {run.start_step} ended with flags {run.flag_names}"
    if result.phase_jumps:
        return f"{result.phase_jumps} phase moves larger than one step"
    return None


# nominal --------------------------------------------------------------------

def nominal(tables, seed):
    case_spec = train.nominal_case(tables, seed)
    case_spec["link"]["extra_offset_mv"] = NOMINAL_OFFSETS_MV
    truth = Truth(tables, {"extra_offset_mv": NOMINAL_OFFSETS_MV})
    widths = delay_widths(truth, train.register_settings(tables))

    def check(case, result):
        reason = finished_clean(result)
        codes = result_codes(result)
        truth = case.truth
        if reason is None:
            opening = truth.data_opening(codes)
            error = truth.instant_error_ui(codes)
            valid = sum(point is not None for point in result.contour)
            if opening * 1e3 < MIN_OPENING_MV:
                reason = f"model eye at the trained codes opens {opening * 1e3:.1f} mV"
            elif error > PHASE_TOLERANCE_UI:
                reason = f"data instant {error:.3f} UI from the model's eye centre"
            elif codes.taps[1] >= 31:
                reason = "main tap at full code"
            elif valid < 16:
                reason = f"eye contour holds only {valid} phases"
            else:
                passed, text = delay_verdict(widths, codes.delay)
                reason = None if passed else text
            case.data.update(opening_mv=opening * 1e3, instant_error_ui=error,
                             contour_phases=valid)
        return [("nominal", reason is None,
                 reason or f"opening {case.data['opening_mv']:.1f} mV, instant "
                           f"{case.data['instant_error_ui']:.3f} UI off, "
                           f"{delay_verdict(widths, codes.delay)[1]}, "
                           f"{result.bringup_words} words")]
    return Case("nominal", tables, case_spec, check, truth, {"widths": widths})


def trained(tables, settings, truth, delay=16, data_phase=None):
    dlev_mv = settings["dlev"] * THRESHOLD_STEP_MV
    return truth.trained_codes(delay, dlev_mv, data_phase=data_phase)


def common_writes(settings):
    return SHORT_DWELLS + train.setting_writes(settings)


# unreachable offset ----------------------------------------------------------

def unreachable_offset(tables, slicer="even", extra=70.0, name="unreachable_offset"):
    settings = train.register_settings(tables)
    flag = f"trim_{slicer}_rail"
    case_spec = spec(name, [{"start_step": 1, "single": False}], common_writes(settings),
                     link={"extra_offset_mv": {slicer: extra}}, contour=False)

    def check(case, result):
        run = result.last
        flagged = run.finished and run.failed and flag in run.flag_names and run.step == 1
        reason = None if flagged else (f"ended in step {run.step} with flags {run.flag_names}, "
                                       f"failed {run.failed}")
        case.data["flagged"] = flagged
        return [(name, flagged,
                 reason or f"{extra:+.0f} mV on the {slicer} slicer flagged {flag} at "
                           f"trim {result.codes[f'trim_{slicer}']}")]
    return Case(name, tables, case_spec, check, None, {"flagged": False})


def reachable_offset(tables):
    settings = train.register_settings(tables)
    extra = 45.0
    case_spec = spec("reachable_offset", [{"start_step": 1, "single": True}],
                     common_writes(settings), link={"extra_offset_mv": {"even": extra}},
                     contour=False)

    def check(case, result):
        reason = finished_clean(result)
        ideal = 32 + extra / TRIM_STEP_MV
        trim = result.codes["trim_even"]
        if reason is None and abs(trim - ideal) > TRIM_TOLERANCE:
            reason = f"even trim {trim} against {ideal:.1f}"
        return [("reachable_offset", reason is None,
                 reason or f"{extra:.0f} mV on the even slicer trimmed to {trim} "
                           f"against {ideal:.1f}, unflagged")]
    return Case("reachable_offset", tables, case_spec, check, None, {})


# start off centre (R4) -------------------------------------------------------

def half_ui_off(tables, taps=None):
    """Settings, truth and trained codes with the data phase half a UI off centre."""
    settings = train.register_settings(tables)
    truth = Truth(tables)
    centre = trained(tables, settings, truth)
    ui = settings["ui_data"]
    start = Codes(**{**centre.__dict__, "taps": centre.taps if taps is None else taps,
                     "phase_data": (centre.phase_data + ui // 2) % 64})
    return settings, truth, start


def off_centre(tables):
    settings, truth, start = half_ui_off(tables, train.PRESET_TAPS)
    ui = settings["ui_data"]
    case_spec = spec("off_centre", [{"start_step": 2, "single": True},
                                    {"start_step": 4, "single": True}],
                     common_writes(settings) + preload(start), contour=False)

    def check(case, result):
        reason = finished_clean(result)
        codes = result_codes(result)
        if reason is None:
            error = truth.instant_error_ui(codes)
            opening = truth.data_opening(codes)
            if error > PHASE_TOLERANCE_UI:
                reason = f"data instant {error:.3f} UI from the model's eye centre"
            elif opening * 1e3 < MIN_OPENING_MV:
                reason = f"model eye after SS-LMS opens {opening * 1e3:.1f} mV"
            else:
                return [("off_centre", True, f"started {ui // 2} codes off, ended "
                         f"{error:.3f} UI from centre, opening {opening * 1e3:.1f} mV")]
        return [("off_centre", False, reason)]
    return Case("off_centre", tables, case_spec, check, truth, {})


# data centre between two codes (L32) ------------------------------------------

def centre_rounding(name, data_centre):
    """Phase alignment alone on an eye whose centre falls between two phase codes.

    The data phase must end on the code whose even and odd instants lie, on
    average, nearest their eye centres.
    """
    tables = bench_tables(data_centre=data_centre)
    settings, truth, start = half_ui_off(tables)
    case_spec = spec(name, [{"start_step": 2, "single": True}],
                     common_writes(settings) + preload(start), contour=False)

    def check(case, result):
        reason = finished_clean(result)
        if reason is not None:
            return [(name, False, reason)]
        codes = result_codes(result)
        offsets = {}
        for move in (-1, 0, 1):
            moved = Codes(**{**codes.__dict__, "phase_data": codes.phase_data + move})
            offsets[move] = truth.data_midpoint_ui(moved)
        if offsets[0] is None:
            return [(name, False, f"data phase {codes.phase_data} sits in a closed eye")]
        text = (f"window {result.data_width} codes, phase {codes.phase_data}, midpoint "
                + ", ".join(f"{move:+d}: {value:+.4f}" for move, value in offsets.items()
                            if value is not None) + " UI")
        nearest = all(value is None or abs(offsets[0]) <= abs(value) + 1e-9
                      for value in offsets.values())
        if not nearest:
            text = f"a neighbour lies nearer the centre; {text}"
        return [(name, nearest, text)]
    return Case(name, tables, case_spec, check, truth, {})


# main tap at full code (L2) --------------------------------------------------

def main_tap_full(tables_weak, tables):
    settings = train.register_settings(tables)
    truth = Truth(tables_weak)
    start = trained(tables_weak, settings, truth)
    start = Codes(**{**start.__dict__, "taps": train.PRESET_TAPS})
    case_spec = spec("main_tap_full", [{"start_step": 4, "single": True}],
                     common_writes(settings) + preload(start, round(truth.slip(start))),
                     contour=False)

    def check(case, result):
        run = result.last
        flagged = "main_tap_full" in run.flag_names
        main = result.codes["taps"][1]
        return [("main_tap_full", flagged and main == 31,
                 f"main tap {main}, flags {run.flag_names}")]
    return Case("main_tap_full", tables_weak, case_spec, check, truth, {})


# FFE offset removed by re-centring (R9, L14) ---------------------------------

def ffe_offset(tables):
    settings = train.register_settings(tables)
    truth = Truth(tables)
    start = trained(tables, settings, truth)
    offset = 18.0
    # The model adds the FFE offset at every code, also at the preset taps, where 18 mV
    # closes its eye. The preset registers therefore hold the trained taps here, and the
    # trims start as an offset calibration at zero coefficients would leave them.
    presets = [[train.A_PRESET + i, tap_field(tap)] for i, tap in enumerate(start.taps)]
    case_spec = spec("ffe_offset", [{"start_step": 2, "single": True},
                                    {"start_step": 4, "single": True},
                                    {"start_step": 5, "single": True}],
                     common_writes(settings) + presets + preload(start, round(truth.slip(start))),
                     link={"extra_offset_mv": {"ffe": offset}}, contour=False)

    def check(case, result):
        reason = finished_clean(result)
        if reason is not None:
            return [("ffe_offset", False, reason)]
        ideal = 32 + offset / TRIM_STEP_MV
        errors = {name: result.codes[name] - ideal for name in ("trim_even", "trim_odd",
                                                                 "trim_mon")}
        worst = max(errors, key=lambda name: abs(errors[name]))
        passed = abs(errors[worst]) <= TRIM_TOLERANCE
        text = ", ".join(f"{name} {result.codes[name]}" for name in errors)
        return [("ffe_offset", passed, f"{text} against {ideal:.1f}"
                 + ("" if passed else f", {worst} off by {errors[worst]:+.1f} codes"))]
    return Case("ffe_offset", tables, case_spec, check, truth, {})


# delay search against the exhaustive best (R10, S2) --------------------------

def monitor_width(truth, codes, ui):
    """Error-free monitor phase codes at zero threshold around the trained monitor phase."""
    pulse = truth.pulse(codes)
    count = 0
    for phase in range(64):
        moved = Codes(**{**codes.__dict__, "phase_mon": phase})
        _, _, offset = truth.link.sample_offsets(moved)
        _, _, level = truth.link.levels(moved)
        if truth.opening(pulse, offset, level)[0] > 0:
            count += 1
    # every open code of a UI-periodic span belongs to an eye; one eye is its share
    return count * ui / 64 if count < 64 else ui


def delay_widths(truth, settings):
    """Model monitor eye width at every delay code, zero-forcing taps at dLev."""
    dlev_mv = settings["dlev"] * THRESHOLD_STEP_MV
    return np.array([monitor_width(truth, truth.trained_codes(delay, dlev_mv), settings["ui_mon"])
                     for delay in range(32)])


def delay_verdict(widths, chosen):
    best = int(np.argmax(widths))
    lost = 1 - widths[chosen] / widths[best]
    return lost <= DELAY_TOLERANCE, (f"delay {chosen} (model width {widths[chosen]:.1f} codes), "
                                     f"model best {best} ({widths[best]:.1f}), "
                                     f"{100 * lost:.0f} % lost")


def delay_search(tables):
    settings = train.register_settings(tables)
    truth = Truth(tables)
    dlev_mv = settings["dlev"] * THRESHOLD_STEP_MV
    widths = delay_widths(truth, settings)
    start = truth.trained_codes(16, dlev_mv)
    case_spec = spec("delay_search", [{"start_step": 3, "single": True}],
                     common_writes(settings) + preload(start, round(truth.slip(start))),
                     contour=False)

    def check(case, result):
        reason = finished_clean(result)
        if reason is not None:
            return [("delay_search", False, reason)]
        passed, text = delay_verdict(widths, result.codes["delay"])
        return [("delay_search", passed, text)]
    return Case("delay_search", tables, case_spec, check, truth, {"widths": widths})


# eye scan of a known eye (R11) -----------------------------------------------

def scan_codes(centre, ui):
    """Phase codes that the scan visits: one UI of codes centred on the monitor."""
    if not 1 <= ui <= 63:
        return list(range(64))
    codes = []
    for virtual in range(centre - ui // 2, centre - ui // 2 + ui):
        codes.append(virtual + ui if virtual < 0 else virtual - ui if virtual > 63 else virtual)
    return codes


def scan(tables):
    settings = train.register_settings(tables)
    truth = Truth(tables)
    start = trained(tables, settings, truth)
    slip = truth.slip(start)
    if slip != round(slip):
        start = Codes(**{**start.__dict__, "sel_mon": 1 - start.sel_mon})
        slip = truth.slip(start)
    expected = truth.contour(start)
    case_spec = spec("eye_scan", [{"start_step": 6, "single": True}],
                     common_writes(settings) + preload(start, round(slip)),
                     link={"noise": False})

    def check(case, result):
        reason = finished_clean(result)
        if reason is not None:
            return [("eye_scan", False, reason)]
        bad = []
        shifts = []
        scanned = scan_codes(result.codes["phase_mon"], settings["ui_mon"])
        bad += [f"phase {phase} outside the scan holds {result.contour[phase]}"
                for phase in range(64) if phase not in scanned and result.contour[phase]]
        for phase in scanned:
            model, logic = expected[phase], result.contour[phase]
            if model is None and logic is None:
                continue
            if model is None or logic is None:
                # an eye of one or two codes at its phase edge may be missed or found
                small = model if logic is None else logic
                if small[1] - small[0] > 2:
                    bad.append(f"phase {phase} model {model} logic {logic}")
                continue
            shifts.append((logic[0] - model[0], logic[1] - model[1]))
            if abs(model[0] - logic[0]) > 1 or abs(model[1] - logic[1]) > 1:
                bad.append(f"phase {phase} model {model} logic {logic}")
        open_phases = sum(expected[phase] is not None for phase in scanned)
        # Stale samples after a threshold step shift one edge by a step at every phase
        mean = np.mean(shifts, axis=0) if shifts else np.zeros(2)
        if not bad and np.max(np.abs(mean)) > MAX_MEAN_SHIFT:
            bad.append(f"mean edge shift low {mean[0]:+.2f} high {mean[1]:+.2f} steps")
        return [("eye_scan", not bad and open_phases > 0,
                 f"{len(scanned)} phases scanned, {open_phases} open in the model, "
                 + (f"every one within one step, mean shift {mean[0]:+.2f} {mean[1]:+.2f}"
                    if not bad else f"{len(bad)} off, first {bad[0]}"))]
    return Case("eye_scan", tables, case_spec, check, truth, {"expected": expected})


# monitor a word out of alignment (S1) ---------------------------------------

def monitor_lag(tables, lag=32):
    name = "monitor_lag" if lag == 32 else f"monitor_lag_{'minus_' if lag < 0 else ''}{abs(lag)}"
    settings = train.register_settings(tables)
    truth = Truth(tables)
    start = trained(tables, settings, truth)
    start = Codes(**{**start.__dict__, "taps": train.PRESET_TAPS})
    case_spec = spec(name, [{"start_step": 2, "single": True}],
                     common_writes(settings) + preload(start),
                     link={"monitor_lag_bits": lag}, contour=False)

    def check(case, result):
        reason = finished_clean(result)
        if reason is not None:
            return [(name, False, reason)]
        codes = result_codes(result)
        wanted = truth.slip(codes, lag)
        # a slip one pattern period away pairs the same bits
        passed = (2 * result.slip - 2 * wanted) % truth.symbols.size == 0
        return [(name, passed,
                 f"lag {lag} UI, slip {result.slip} monitor bits, model {wanted:g}, "
                 f"monitor select {codes.sel_mon}")]
    return Case(name, tables, case_spec, check, truth, {})


# eye split at the span's ends (S3, L12) --------------------------------------

def split_eye(tables):
    settings = train.register_settings(tables)
    truth = Truth(tables)
    start = trained(tables, settings, truth)
    start = Codes(**{**start.__dict__, "taps": train.PRESET_TAPS, "phase_data": 30})
    case_spec = spec("split_eye", [{"start_step": 2, "single": True}],
                     common_writes(settings) + preload(start), contour=False)

    def check(case, result):
        reason = finished_clean(result)
        if reason is not None:
            return [("split_eye", False, reason)]
        codes = result_codes(result)
        error = truth.instant_error_ui(codes)
        passed = error <= PHASE_TOLERANCE_UI
        return [("split_eye", passed,
                 f"data phase {codes.phase_data} select {codes.sel_data}, width "
                 f"{result.data_width} codes, {error:.3f} UI from the model's centre")]
    return Case("split_eye", tables, case_spec, check, truth, {})


# time-out of every step ------------------------------------------------------

TIMEOUT_WORDS = 100


def timeouts(tables):
    settings = train.register_settings(tables)
    truth = Truth(tables)
    start = trained(tables, settings, truth)
    runs = []
    for step in range(1, 7):
        limits = [[train.A_TIMEOUT + index, TIMEOUT_WORDS if index == step - 1 else 1 << 23]
                  for index in range(6)]
        runs.append({"start_step": step, "single": True,
                     "writes": limits + preload(start, round(truth.slip(start)))})
    case_spec = spec("timeouts", runs, train.setting_writes(settings), contour=False,
                     max_words=20000)

    def check(case, result):
        lines = []
        by_step = {run.start_step: run for run in result.runs}
        for step in range(1, 7):
            name = f"timeout_{train.STEP_NAMES[step]}"
            run = by_step.get(step)
            if run is None:
                lines.append((name, False, "not run"))
                continue
            passed = run.finished and run.failed and run.flag_names == ["timeout"] \
                and run.timeout_step == step
            lines.append((name, passed, f"flags {run.flag_names}, timed-out step "
                          f"{run.timeout_step}, procedure {run.timeout_procedure}, after "
                          f"{run.words} words"))
        return lines
    return Case("timeouts", tables, case_spec, check, truth, {})


# checker lock and counters (L15, L16) ---------------------------------------

LOCKED_DATA, LOCKED_MON, LOST_DATA = 1 << 3, 1 << 4, 1 << 5
HOLD, CLEAR = 1 << 2, 1 << 3


def counter_reads(mode=0):
    """Hold the counters, then read both checkers' counts and the checker status."""
    return [["write", train.A_PRBS, mode | HOLD],
            ["read", train.A_DATA_BITS, "data_bits"],
            ["read", train.A_DATA_ERRORS, "data_errors"],
            ["read", train.A_MON_BITS, "mon_bits"],
            ["read", train.A_MON_ERRORS, "mon_errors"],
            ["read", train.A_PRBS, "status"],
            ["write", train.A_PRBS, mode]]


def counters_text(reads):
    return (f"data {reads['data_errors']} of {reads['data_bits']}, monitor "
            f"{reads['mon_errors']} of {reads['mon_bits']}, status {reads['status']:#x}")


def stuck_lane(tables, level):
    settings = train.register_settings(tables)
    truth = Truth(tables)
    start = trained(tables, settings, truth)
    name = f"stuck_at_{level}"
    runs = [{"start_step": 5, "single": True}, {"start_step": 6, "single": True},
            {"start_step": 1, "single": False}]
    script = [["write", train.A_PRBS, CLEAR], ["wait", 40]] + counter_reads()
    case_spec = spec(name, runs, common_writes(settings) + preload(start, round(truth.slip(start))),
                     script=script, stuck=level)

    def check(case, result):
        by_step = {run.start_step: run for run in result.runs}
        lines = []
        for step, flag, what in ((5, "no_level_eye", "re-centring"),
                                 (6, "no_mon_eye", "eye scan"),
                                 (1, None, "bring-up")):
            run = by_step.get(step)
            if run is None:
                lines.append((f"{name}_{STEP_LABELS[step]}", False, "not run"))
                continue
            if flag is None:
                rails = [flag for flag in run.flag_names if flag.endswith("_rail")]
                passed = run.finished and run.failed and run.step == 1 and bool(rails)
            else:
                passed = run.finished and run.failed and flag in run.flag_names
            if step == 6:
                passed = passed and all(point is None for point in result.contour)
            lines.append((f"{name}_{STEP_LABELS[step]}", passed,
                          f"{what} ended in step {run.step}, flags {run.flag_names}"))
        reads = result.reads
        passed = (reads["data_bits"] > 0 and reads["data_errors"] == reads["data_bits"]
                  and reads["mon_bits"] > 0 and reads["mon_errors"] == reads["mon_bits"]
                  and not reads["status"] & (LOCKED_DATA | LOCKED_MON))
        lines.append((f"{name}_counters", passed, counters_text(reads)))
        return lines
    return Case(name, tables, case_spec, check, truth, {})


STEP_LABELS = {1: "bringup", 5: "recentre", 6: "scan"}


def flipped_bit(tables):
    settings = train.register_settings(tables)
    truth = Truth(tables)
    start = trained(tables, settings, truth)
    script = [["write", train.A_PRBS, CLEAR], ["wait", 30], ["flip", 5], ["wait", 30]] \
        + counter_reads()
    case_spec = spec("flipped_bit", [], common_writes(settings) + preload(start),
                     link={"noise": False}, contour=False, script=script)

    def check(case, result):
        reads = result.reads
        passed = (reads["data_errors"] == 1 and reads["mon_errors"] == 0
                  and reads["status"] & LOCKED_DATA and not reads["status"] & LOST_DATA)
        return [("flipped_bit", bool(passed), counters_text(reads))]
    return Case("flipped_bit", tables, case_spec, check, truth, {})


def prbs15_counters(tables):
    settings = train.register_settings(tables)
    truth = Truth(tables)
    start = trained(tables, settings, truth)
    prbs15 = train.PATTERNS["prbs15"]
    words = 100
    script = ([["write", train.A_PRBS, prbs15 | CLEAR], ["wait", words]] + counter_reads(prbs15)
              + [["write", train.A_PRBS, prbs15 | CLEAR], ["wait", 2],
                 ["read", train.A_DATA_BITS, "cleared_bits"],
                 ["read", train.A_DATA_ERRORS, "cleared_errors"],
                 ["write", train.A_DATA_BITS, 0xFFFFFF00], ["wait", 20],
                 ["read", train.A_DATA_BITS, "saturated_bits"],
                 ["write", train.A_DATA_ERRORS, 0xFFFFFFF0],
                 ["write", train.A_TRIM_EVEN, 0],
                 ["wait", 30],
                 ["read", train.A_DATA_ERRORS, "saturated_errors"]])
    case_spec = spec("prbs15_counters", [{"start_step": 4, "single": True}],
                     common_writes(settings) + [[train.A_PRBS, prbs15]]
                     + preload(start, round(truth.slip(start))),
                     link={"pattern": "prbs15"}, contour=False, script=script)

    def check(case, result):
        reads = result.reads
        lines = []
        reason = finished_clean(result)
        lines.append(("prbs15_lms", reason is None,
                      reason or f"SS-LMS and realignment on PRBS15, data width "
                                f"{result.data_width} codes, taps {result.codes['taps']}"))
        bits = reads["data_bits"]
        counted = (bits % 32 == 0 and 32 * (words - 16) <= bits <= 32 * (words + 4)
                   and reads["data_errors"] == 0 and reads["mon_errors"] == 0
                   and reads["status"] & (LOCKED_DATA | LOCKED_MON) == LOCKED_DATA | LOCKED_MON)
        lines.append(("prbs15_counted", bool(counted), f"after {words} words: "
                      + counters_text(reads)))
        lines.append(("prbs15_cleared", reads["cleared_bits"] == 0
                      and reads["cleared_errors"] == 0,
                      f"read after a clear: {reads['cleared_bits']} bits, "
                      f"{reads['cleared_errors']} errors"))
        lines.append(("prbs15_saturated", reads["saturated_bits"] == 0xFFFFFFFF
                      and reads["saturated_errors"] == 0xFFFFFFFF,
                      f"bits {reads['saturated_bits']:#x}, errors "
                      f"{reads['saturated_errors']:#x}"))
        return lines
    return Case("prbs15_counters", tables, case_spec, check, truth, {})


def prbs15_phase(tables):
    settings = train.register_settings(tables)
    truth = Truth(tables)
    start = trained(tables, settings, truth)
    start = Codes(**{**start.__dict__, "taps": train.PRESET_TAPS})
    prbs15 = train.PATTERNS["prbs15"]
    case_spec = spec("prbs15_phase", [{"start_step": 2, "single": True}],
                     common_writes(settings) + [[train.A_PRBS, prbs15]] + preload(start),
                     link={"pattern": "prbs15"}, contour=False)

    def check(case, result):
        reason = finished_clean(result)
        codes = result_codes(result)
        if reason is None:
            error = truth.instant_error_ui(codes)
            if error > PHASE_TOLERANCE_UI:
                reason = f"data instant {error:.3f} UI from the model's eye centre"
        return [("prbs15_phase", reason is None,
                 reason or f"phase alignment on PRBS15 from the preset taps, data width "
                           f"{result.data_width}, monitor width {result.mon_width} codes")]
    return Case("prbs15_phase", tables, case_spec, check, truth, {})


def bus_hold(tables):
    settings = train.register_settings(tables)
    truth = Truth(tables)
    start = trained(tables, settings, truth)
    words = 100
    # the even trim at its low rail puts the even slicer far below the eye
    script = [["write", train.A_PRBS, CLEAR], ["wait", 30],
              ["write", train.A_TRIM_EVEN, 0],
              ["write", train.A_TRIM_EVEN, start.trim_even],
              ["write", train.A_PRBS, CLEAR], ["wait", words]] + counter_reads()
    case_spec = spec("bus_hold", [], common_writes(settings) + preload(start),
                     link={"noise": False}, contour=False, script=script)

    def check(case, result):
        reads = result.reads
        passed = reads["data_bits"] > 0 and reads["data_errors"] == 0 \
            and reads["status"] & LOCKED_DATA
        return [("bus_hold", bool(passed), f"even trim 0 then {start.trim_even} and a clear, "
                 f"{words} words: " + counters_text(reads))]
    return Case("bus_hold", tables, case_spec, check, truth, {})


# dLev register (L17) ---------------------------------------------------------

def dlev_limit(tables, value):
    settings = train.register_settings(tables)
    truth = Truth(tables)
    start = trained(tables, settings, truth)
    start = Codes(**{**start.__dict__, "taps": train.PRESET_TAPS})
    name = f"dlev_{value}"
    case_spec = spec(name, [{"start_step": 4, "single": True}],
                     common_writes(settings) + [[train.A_DLEV, value]]
                     + preload(start, round(truth.slip(start))),
                     contour=False, script=[["read", train.A_DLEV, "dlev"]])

    def check(case, result):
        run = result.last
        codes = result_codes(result)
        opening = truth.data_opening(codes)
        held = result.reads["dlev"]
        passed = (run.finished and held == min(value, 31) and codes.taps[1] > 0
                  and opening * 1e3 >= MIN_OPENING_MV)
        return [(name, passed, f"written {value}, read {held}, taps {list(codes.taps)}, "
                 f"model opening {opening * 1e3:.1f} mV, flags {run.flag_names}")]
    return Case(name, tables, case_spec, check, truth, {})


# eye scan of a monitor eye cut by the ends of its codes (L18, L28) -----------

def scan_straddle(name, centre_code):
    """The monitor eye centred on virtual code centre_code, so the span's end cuts it."""
    shift = (DATA_CENTRE - centre_code) * PHASE_STEP - MONITOR_SKEW
    tables = bench_tables(monitor_shift=shift)
    settings = train.register_settings(tables)
    truth = Truth(tables)
    start = trained(tables, settings, truth)
    expected = truth.contour(start)
    case_spec = spec(name, [{"start_step": 6, "single": True}],
                     common_writes(settings) + preload(start, round(truth.slip(start))),
                     link={"noise": False})

    def check(case, result):
        from khafe.bench import joined_run
        reason = finished_clean(result)
        centre, ui = result.codes["phase_mon"], settings["ui_mon"]
        cut = expected[0] is not None and expected[63] is not None
        if reason is None and not cut:
            reason = "the model's monitor eye is not cut by the ends of the codes"
        if reason is None:
            model = joined_run(expected, centre, ui)
            logic = joined_run(result.contour, centre, ui)
            if not model:
                reason = f"monitor centred at code {centre}, outside the model's eye"
            else:
                heights = [max(point[1] - point[0] + 1 for point in
                               (contour[code] for _, code in run)) if run else 0
                           for contour, run in ((expected, model), (result.contour, logic))]
                text = (f"centre {centre}, joined width {len(logic)} codes against "
                        f"{len(model)}, height {heights[1]} steps against {heights[0]}")
                passed = (abs(len(logic) - len(model)) <= SCAN_WIDTH_CODES
                          and abs(heights[1] - heights[0]) <= SCAN_HEIGHT_STEPS)
                return [(name, passed, text)]
        return [(name, False, reason)]
    return Case(name, tables, case_spec, check, truth, {"expected": expected})


# data skew trim (L31, L34, L35) ----------------------------------------------

SKEW_ODD_LEAD   = -4.6e-12    # odd instant against even at select 0, seed 1's draw at ss
SKEW_PHASE_STEP = 3.5e-12


def spacing_ui(truth, codes):
    """Odd instant against one UI after the even, in UI, at the codes' select and skew."""
    even, odd, _ = truth.link.sample_offsets(codes)
    return (odd - even) / UI


def skew_tables():
    """A trim that moves the even phase alone, so it also moves the instants' midpoint."""
    return bench_tables(phase_step=SKEW_PHASE_STEP, odd_skew=SKEW_ODD_LEAD, skew_share=1.0)


def skew_verdict(truth, codes):
    """Reason the trained spacing or instant misses, or None, and a summary."""
    spacing = spacing_ui(truth, codes)
    untrimmed = spacing_ui(truth, Codes(**{**codes.__dict__, "skew": 32}))
    error = truth.instant_error_ui(codes)
    text = (f"spacing {spacing:+.4f} UI at select {codes.sel_data} and skew code {codes.skew} "
            f"({untrimmed:+.4f} UI at code 32), data instant {error:.3f} UI from centre")
    if abs(spacing) > SPACING_BUDGET_UI:
        return f"spacing beyond {SPACING_BUDGET_UI} UI; {text}", text
    if error > PHASE_TOLERANCE_UI:
        return f"data instant beyond {PHASE_TOLERANCE_UI} UI; {text}", text
    return None, text


def skew_trim(tables):
    """Phase alignment on a 3.5 ps phase step with 4.6 ps of even-to-odd skew."""
    settings, truth, start = half_ui_off(tables)
    case_spec = spec("skew_trim", [{"start_step": 2, "single": True}],
                     common_writes(settings) + preload(start), contour=False)

    def check(case, result):
        reason = finished_clean(result)
        if reason is not None:
            return [("skew_trim", False, reason)]
        reason, text = skew_verdict(truth, result_codes(result))
        return [("skew_trim", reason is None, reason or text)]
    return Case("skew_trim", tables, case_spec, check, truth, {})


def skew_after_select(tables):
    """The trim set at select 0, then the data select written to 1 before SS-LMS.

    The realignment after SS-LMS must set the trim again, because at select 1 the
    same code moves the other slicer.
    """
    settings = train.register_settings(tables)
    truth = Truth(tables)
    start = trained(tables, settings, truth)
    # both selects move together, so the monitor still pairs with the even bits
    other = truth.trained_codes(16, settings["dlev"] * THRESHOLD_STEP_MV, sel=1)
    slip = truth.slip(other)
    if slip != round(slip):
        raise ValueError(f"select 1 leaves the monitor {slip} monitor bits from the data")
    runs = [{"start_step": 2, "single": True},
            {"start_step": 4, "single": True,
             "writes": [[train.A_PHASE_DATA, other.phase_data | 1 << 8],
                        [train.A_PHASE_MON, other.phase_mon | 1 << 8],
                        [train.A_SLIP, round(slip) & 0x7F]]}]
    case_spec = spec("skew_after_select", runs, common_writes(settings) + preload(start),
                     contour=False)

    def check(case, result):
        reason = finished_clean(result)
        if reason is not None:
            return [("skew_after_select", False, reason)]
        codes = result_codes(result)
        # the trim that the phase alignment left, from the last trace row of that step
        aligned = [row for row in result.trace if row[1] == 2]
        left = Codes(**{**codes.__dict__, "skew": aligned[-1][-1]})
        carried = spacing_ui(truth, left)
        reason, text = skew_verdict(truth, codes)
        if reason is None and codes.sel_data != 1:
            reason = f"the data select ended at {codes.sel_data}; {text}"
        text += f"; the alignment's code {left.skew} gives {carried:+.4f} UI at select 1"
        return [("skew_after_select", reason is None, reason or text)]
    return Case("skew_after_select", tables, case_spec, check, truth, {})


# monitor swept again after its select changes (L37) -----------------------------

MONITOR_SELECT_SKEW = 4.4e-12  # 0.07 UI


def monitor_select(tables):
    """A monitor one UI off the data, so the lag check swaps its select."""
    settings = train.register_settings(tables)
    truth = Truth(tables)
    start = trained(tables, settings, truth)
    start = Codes(**{**start.__dict__, "sel_mon": 0})
    case_spec = spec("monitor_select", [{"start_step": 2, "single": True}],
                     common_writes(settings) + preload(start), contour=False)

    def check(case, result):
        reason = finished_clean(result)
        if reason is not None:
            return [("monitor_select", False, reason)]
        codes = result_codes(result)
        error = truth.instant_error_ui(codes, "monitor")
        wanted = truth.slip(codes)
        # a sweep at select 1 runs its phase over every code (trace column 9 adds 64 a select)
        swept = {row[9] - 64 for row in result.trace if row[9] >= 64}
        text = (f"monitor select {codes.sel_mon}, phase {codes.phase_mon}, "
                f"{error:.3f} UI from its eye centre, slip {result.slip} against {wanted:g}, "
                f"{len(swept)} codes visited at select 1")
        if codes.sel_mon != 1:
            reason = f"the lag check left the select at {codes.sel_mon}"
        elif len(swept) < 64:
            reason = "no monitor sweep at select 1"
        elif error > MON_CENTRE_UI:
            reason = f"monitor instant beyond {MON_CENTRE_UI} UI"
        elif (2 * result.slip - 2 * wanted) % truth.symbols.size:
            reason = "slip pairs the wrong bits"
        return [("monitor_select", reason is None, text if reason is None
                 else f"{reason}; {text}")]
    return Case("monitor_select", tables, case_spec, check, truth, {})


def all_cases(seed=1):
    tables = bench_tables()
    spread = bench_tables(delays=DELAY_SPREAD, echo=ECHO)
    return [nominal(spread, seed),
            unreachable_offset(tables),
            reachable_offset(tables),
            off_centre(tables),
            centre_rounding("centre_rounding_up", DATA_CENTRE + 0.25),
            centre_rounding("centre_rounding_down", DATA_CENTRE + 0.65),
            main_tap_full(bench_tables(gain=CHANNEL_GAIN / 2), tables),
            ffe_offset(tables),
            delay_search(spread),
            scan(tables),
            monitor_lag(tables),
            monitor_lag(tables, -4),
            monitor_lag(tables, -2),
            monitor_lag(tables, 2),
            split_eye(bench_tables(data_centre=0)),
            timeouts(tables),
            unreachable_offset(tables, "odd", 70.0, "unreachable_offset_odd"),
            unreachable_offset(tables, "mon", 70.0, "unreachable_offset_mon"),
            unreachable_offset(tables, "even", -70.0, "unreachable_offset_low"),
            stuck_lane(tables, 0),
            stuck_lane(tables, 1),
            flipped_bit(tables),
            prbs15_phase(tables),
            prbs15_counters(tables),
            bus_hold(tables),
            dlev_limit(tables, 31),
            dlev_limit(tables, 32),
            dlev_limit(tables, 40),
            scan_straddle("scan_straddle_63", 62),
            scan_straddle("scan_straddle_0", 0),
            skew_trim(skew_tables()),
            skew_after_select(skew_tables()),
            monitor_select(bench_tables(monitor_shift=UI,
                                        monitor_select_skew=MONITOR_SELECT_SKEW))]

# ---------------------------------------------------------------------------
# stateye.py    statistical eye, timing margin and model eye
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

from khafe import eye, prbs
from khafe.model.tables import UI

BER_TARGET   = 1e-12
JITTER_RMS   = 0.3e-12
PHASE_STEPS  = 256            # per UI
PHASE_SPAN   = 0.75           # UI either side of the trained instant
BIN          = 0.05e-3        # V, ISI histogram
EYE_BITS     = 330
EYE_SETTLE   = 24
EYE_SHIFT    = 48


# ---------------------------------------------------------------------------
# ISI distribution and error rate at one phase
# ---------------------------------------------------------------------------

def isi_distribution(cursors, step=BIN):
    """Probability of each ISI level for equiprobable symbols; levels are k * step."""
    cursors = np.asarray(cursors, dtype=float)
    shifts = np.rint(np.abs(cursors) / step).astype(int)
    reach = int(shifts.sum())
    pmf = np.zeros(2 * reach + 1)
    pmf[reach] = 1.0
    for shift in shifts[shifts > 0]:
        moved = np.zeros_like(pmf)
        moved[shift:] += pmf[:-shift]
        moved[:-shift] += pmf[shift:]
        pmf = 0.5 * moved
    return step * np.arange(-reach, reach + 1), pmf


def error_rate(main, others, level, sigma):
    """Mean error rate of both symbols, main cursor main > 0, trip point level."""
    values, pmf = isi_distribution(others)
    keep = pmf > 0
    values, pmf = values[keep], pmf[keep]
    if sigma > 0:
        miss_one = ndtr((level - main - values) / sigma)
        miss_zero = ndtr((values - main - level) / sigma)
    else:
        miss_one = (main + values <= level).astype(float)
        miss_zero = (values - main >= level).astype(float)
    return 0.5 * float(np.dot(pmf, miss_one) + np.dot(pmf, miss_zero))


# ---------------------------------------------------------------------------
# Bathtub and timing margin
# ---------------------------------------------------------------------------

@dataclass
class Bathtub:
    phases: np.ndarray        # UI from the trained instant
    ber: np.ndarray           # with jitter
    margin_ui: float


def cursor_range(t, offset):
    """Cursor indices m with t[0] <= offset + m UI <= t[-1], widened by one each side."""
    lowest = int(np.ceil((t[0] - offset) / UI)) - 1
    highest = int(np.floor((t[-1] - offset) / UI)) + 1
    return np.arange(lowest, highest + 1)


def cursors_at(t, pulse, offset, indices):
    return np.interp(offset + UI * indices, t, pulse, left=0.0, right=0.0)


def bathtub(t, pulse, offset, level, sigma, jitter=JITTER_RMS, steps=PHASE_STEPS,
            target=BER_TARGET):
    """Error rate against phase around the sample offset, and the margin at target.

    The main cursor is the largest at the offset and stays the decided bit at every
    phase, as it does once the checker has locked.
    """
    if not sigma >= 0 or not jitter >= 0:
        raise ValueError("sigma and jitter must be >= 0")
    indices = cursor_range(t, offset)
    centre = cursors_at(t, pulse, offset, indices)
    main_index = int(np.argmax(np.abs(centre)))
    polarity = np.sign(centre[main_index])
    if polarity == 0:
        raise ValueError("the pulse is zero at the sample offset")

    count = int(round(PHASE_SPAN * steps))
    phases = np.arange(-count, count + 1) / steps
    raw = np.empty(phases.size)
    for index, phase in enumerate(phases):
        cursors = polarity * cursors_at(t, pulse, offset + phase * UI, indices)
        main = cursors[main_index]
        others = np.delete(cursors, main_index)
        raw[index] = error_rate(main, others, polarity * level, sigma) if main > 0 else 0.5

    # clock jitter as a Gaussian spread of the phase
    if jitter > 0:
        width = jitter / UI * steps
        taps = np.arange(-int(np.ceil(6 * width)), int(np.ceil(6 * width)) + 1)
        kernel = np.exp(-0.5 * (taps / width) ** 2)
        kernel /= kernel.sum()
        padded = np.pad(raw, taps[-1], mode="edge")
        ber = np.convolve(padded, kernel, mode="valid")
    else:
        ber = raw

    # open run around the trained instant
    middle = count
    if ber[middle] > target:
        return Bathtub(phases, ber, 0.0)
    left = middle
    while left > 0 and ber[left - 1] <= target:
        left -= 1
    right = middle
    while right < phases.size - 1 and ber[right + 1] <= target:
        right += 1
    return Bathtub(phases, ber, (right - left) / steps)


def timing_margin(tables, codes, sigma=None, jitter=JITTER_RMS, instants=None):
    """Worse of the even and odd slicers' margins in UI, with both bathtubs.

    instants, if given, replace the phase tables' sample offsets (even, odd) in s,
    counted as the link counts them.
    """
    from khafe.model.link import Link, PULSE_SPAN, PULSE_STEP
    sigma = 1e-3 * tables.noise_mv if sigma is None else sigma
    t = np.arange(0.0, PULSE_SPAN, PULSE_STEP)
    pulse = tables.pulse(codes.delay, list(codes.taps), t)
    if instants is None:
        link = Link(tables, noise=False)
        instants = link.sample_offsets(codes)[:2]
        levels = link.levels(codes)[:2]
    else:
        trim = tables.trim_mv
        offsets = tables.offsets_mv
        levels = (1e-3 * (trim[codes.trim_even] - offsets["even"] - offsets["ffe"]),
                  1e-3 * (trim[codes.trim_odd] - offsets["odd"] - offsets["ffe"]))
    tubs = [bathtub(t, pulse, offset, level, sigma, jitter)
            for offset, level in zip(instants, levels)]
    return min(tub.margin_ui for tub in tubs), tubs


# ---------------------------------------------------------------------------
# Model eye with the lane's definition
# ---------------------------------------------------------------------------

def received_wave(t_pulse, pulse, bits, points_per_ui=64):
    """Slicer-input wave of the symbols (bit k's symbol starts at k UI), noise-free."""
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    step = UI / points_per_ui
    t = step * np.arange(int(round(len(bits) * UI / step)))
    taps = np.interp(np.arange(0.0, t_pulse[-1], step), t_pulse, pulse)
    upsampled = np.zeros(t.size)
    upsampled[::points_per_ui] = symbols[:len(upsampled[::points_per_ui])]
    return t, np.convolve(upsampled, taps)[:t.size]


def model_eye(tables, codes, bits=None):
    """Inner eye at the slicer input from the tables' pulse, as the lane measures it."""
    from khafe.model.link import PULSE_SPAN, PULSE_STEP
    bits = prbs.prbs7(EYE_BITS) if bits is None else np.asarray(bits)
    t_pulse = np.arange(0.0, PULSE_SPAN, PULSE_STEP)
    pulse = tables.pulse(codes.delay, list(codes.taps), t_pulse)
    return wave_eye(t_pulse, pulse, bits)


def wave_eye(t_pulse, pulse, bits):
    t, wave = received_wave(t_pulse, pulse, bits)
    last = len(bits) - EYE_SHIFT - 2
    return eye.eye(t, wave, bits[EYE_SETTLE:last], UI, EYE_SETTLE * UI, n_phase=64,
                   max_shift=EYE_SHIFT)


# ---------------------------------------------------------------------------
# Eye centre as sample offsets
# ---------------------------------------------------------------------------

def centred_offsets(tables, codes):
    """Sample offsets of both data slicers at the model eye's centre, as the link counts them."""
    opening = model_eye(tables, codes)
    if opening.height <= 0:
        raise ValueError("the model eye is closed, so it has no centre")
    return opening.centre, opening.centre


def nearest_phase(tables, codes, offset):
    """Data phase code and select whose even sample lands nearest offset, modulo one UI."""
    from dataclasses import replace
    from khafe.model.link import Link
    link = Link(tables, noise=False)
    best = None
    for sel in (0, 1):
        for code in range(64):
            trial = replace(codes, phase_data=code, sel_data=sel)
            even = link.sample_offsets(trial)[0]
            distance = abs(((even - offset) / UI + 0.5) % 1.0 - 0.5)
            if best is None or distance < best[0]:
                best = (distance, trial)
    return best[1], best[0]

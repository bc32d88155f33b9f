# ---------------------------------------------------------------
# eye.py    Inner eye opening, width and centre from a wave
# ---------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from khafe.compare import checked_bits
from khafe.waves import checked_wave


@dataclass
class Eye:
    height: float
    width: float
    centre: float
    phase_step: float
    phases: np.ndarray
    upper: np.ndarray
    lower: np.ndarray
    shift: int = 0
    best_phase: float = 0.0


def eye(t, v, bits, ui, t0, n_phase=64, max_shift=0):
    """Inner eye of v for bit k in slot [t0 + (k + shift) ui, t0 + (k + shift + 1) ui).

    opening(p) = min(ones at p) - max(zeros at p); the shift and phase of the largest opening
    win. A closed eye has a negative height. Width is the run of instants with a positive
    opening around the best one, at most one UI; the run goes on from the last phase of one
    shift into the first of the next, since they are one time axis. Centre is the absolute
    time of that run's middle for the first bit. A run that reaches an end of the instants
    searched without filling one UI has no known width and raises ValueError.
    """
    t, v = checked_wave(t, v)
    bits = checked_bits(bits, "bits")
    if not ui > 0:
        raise ValueError(f"ui must be > 0, got {ui}")
    if np.isnan(t0):
        raise ValueError("t0 is NaN")
    if n_phase < 2:
        raise ValueError(f"n_phase must be >= 2, got {n_phase}")
    if max_shift < 0:
        raise ValueError(f"max_shift must be >= 0, got {max_shift}")
    ones = bits == 1
    if not np.any(ones) or np.all(ones):
        raise ValueError("bits need both ones and zeros")

    phase_step = ui / n_phase
    phases = phase_step * np.arange(n_phase)
    slots = np.arange(bits.size)

    # every sample needed
    first = t0 + phases[0]
    last = t0 + (bits.size - 1 + max_shift) * ui + phases[-1]
    if first < t[0] or last > t[-1]:
        raise ValueError(
            f"eye needs samples over [{first:g}, {last:g}] s; "
            f"the wave covers [{t[0]:g}, {t[-1]:g}] s"
        )

    # inner levels per shift
    openings = np.empty((max_shift + 1, n_phase))
    uppers = np.empty_like(openings)
    lowers = np.empty_like(openings)
    for shift in range(max_shift + 1):
        times = t0 + (slots[:, None] + shift) * ui + phases[None, :]
        samples = np.interp(times, t, v)
        uppers[shift] = samples[ones].min(axis=0)
        lowers[shift] = samples[~ones].max(axis=0)
        openings[shift] = uppers[shift] - lowers[shift]

    # best shift and phase, first one on ties
    shift, best = np.unravel_index(np.argmax(openings), openings.shape)
    shift, best = int(shift), int(best)
    height = float(openings[shift, best])

    # Open run around the best phase. Phase n_phase of one shift is phase 0 of
    # the next, so the shifts laid end to end are one time axis for the bit.
    line = openings.reshape(-1)
    start = shift * n_phase + best
    run_left = run_right = 0
    if height > 0:
        while start - run_left > 0 and line[start - run_left - 1] > 0:
            run_left += 1
        while start + run_right < line.size - 1 and line[start + run_right + 1] > 0:
            run_right += 1
    run_length = run_left + run_right + 1
    open_end = start - run_left == 0 or start + run_right == line.size - 1
    if height > 0 and open_end and run_length < n_phase:
        raise ValueError("the eye is open at an end of the shifts searched, so its width "
                         "is not known; widen max_shift or move t0")
    if height <= 0:
        width, centre_index = 0.0, float(start)
    elif run_length >= n_phase:
        width, centre_index = 1.0, float(start)
    else:
        width, centre_index = run_length / n_phase, start + (run_right - run_left) / 2
    centre = t0 + centre_index * phase_step

    return Eye(
        height=height,
        width=width,
        centre=float(centre),
        phase_step=phase_step,
        phases=phases,
        upper=uppers[shift],
        lower=lowers[shift],
        shift=shift,
        best_phase=float(phases[best]),
    )


# ---------------------------------------------------------------
# sampling instant against eye centre
# ---------------------------------------------------------------
def offset_ui(sample_time, centre, ui):
    """Distance in UI from sample_time to the nearest eye centre (centres repeat every UI)."""
    if not ui > 0:
        raise ValueError(f"ui must be > 0, got {ui}")
    if np.isnan(sample_time) or np.isnan(centre):
        raise ValueError("NaN time")
    distance = (sample_time - centre) / ui
    return float(abs((distance + 0.5) % 1.0 - 0.5))


def signed_offset_ui(sample_time, centre, ui):
    """Signed distance in UI from the nearest eye centre, late positive, in [-0.5, 0.5)."""
    if not ui > 0:
        raise ValueError(f"ui must be > 0, got {ui}")
    if np.isnan(sample_time) or np.isnan(centre):
        raise ValueError("NaN time")
    return float((sample_time - centre) / ui + 0.5) % 1.0 - 0.5


def instant_pair(even, odd, centre, ui):
    """Signed even and odd instants, odd less even, and their midpoint, in UI.

    The odd slicer samples the next bit, so both are taken modulo one UI and the
    spacing and midpoint are unwrapped around the even instant.
    """
    early = signed_offset_ui(even, centre, ui)
    late = signed_offset_ui(odd, centre, ui)
    spacing = (late - early + 0.5) % 1.0 - 0.5
    midpoint = (early + spacing / 2 + 0.5) % 1.0 - 0.5
    return early, late, spacing, midpoint


def worst_offset_ui(sample_times, centre, ui):
    """Largest offset_ui over sample_times."""
    sample_times = list(sample_times)
    if not sample_times:
        raise ValueError("no sample times")
    return max(offset_ui(time, centre, ui) for time in sample_times)

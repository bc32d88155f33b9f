# ---------------------------------------------------------------
# waves.py    Threshold crossings and interpolation of sampled waves
# ---------------------------------------------------------------
import numpy as np


# ---------------------------------------------------------------
# input checks
# ---------------------------------------------------------------
def checked_wave(t, v):
    """t and v as float arrays; raises unless t strictly increases and nothing is NaN."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("t and v must be 1-D")
    if t.size == 0:
        raise ValueError("empty wave")
    if t.size != v.size:
        raise ValueError(f"length mismatch: t has {t.size} points, v has {v.size}")
    if np.any(np.isnan(t)) or np.any(np.isnan(v)):
        raise ValueError("NaN in wave")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase strictly")
    return t, v


# ---------------------------------------------------------------
# crossings
# ---------------------------------------------------------------
def crossings(t, v, level, edge):
    """Times where v crosses `level`, linearly interpolated; edge is "rise", "fall" or "both".

    A point exactly at the level counts as above it.
    """
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be 'rise', 'fall' or 'both', got {edge!r}")
    t, v = checked_wave(t, v)
    if np.isnan(level):
        raise ValueError("level is NaN")
    above = v - level
    high = above >= 0
    rising = ~high[:-1] & high[1:]
    falling = high[:-1] & ~high[1:]
    if edge == "rise":
        index = np.flatnonzero(rising)
    elif edge == "fall":
        index = np.flatnonzero(falling)
    else:
        index = np.flatnonzero(rising | falling)
    # linear interpolation
    fraction = above[index] / (above[index] - above[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


# ---------------------------------------------------------------
# sampling
# ---------------------------------------------------------------
def sample(t, v, times):
    """v linearly interpolated at `times`; raises if any time lies outside t."""
    t, v = checked_wave(t, v)
    times = np.asarray(times, dtype=float)
    if np.any(np.isnan(times)):
        raise ValueError("NaN in sample times")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(
            f"sample times [{times.min():g}, {times.max():g}] s "
            f"outside the wave [{t[0]:g}, {t[-1]:g}] s"
        )
    return np.interp(times, t, v)

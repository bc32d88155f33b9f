# ---------------------------------------------------------------
# prbs.py    PRBS sequences and NRZ stimulus for ngspice
# ---------------------------------------------------------------
import numpy as np


# ---------------------------------------------------------------
# Fibonacci LFSR
# ---------------------------------------------------------------
def _lfsr(count, seed, order, tap):
    """Bits of s[n] = s[n - order] xor s[n - tap], starting with the seed, MSB first."""
    if count < 0:
        raise ValueError(f"count must be >= 0, got {count}")
    if seed == 0:
        raise ValueError("seed 0 locks the LFSR at zero")
    if not 0 < seed < (1 << order):
        raise ValueError(f"seed must fit in {order} bits, got {seed:#x}")
    period = (1 << order) - 1
    one_period = np.empty(min(count, period), dtype=np.uint8)
    state = seed
    for n in range(one_period.size):
        # output from the last stage
        one_period[n] = (state >> (order - 1)) & 1
        feedback = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | feedback) & period
    return np.resize(one_period, count)


def prbs7(count, seed=0x7F):
    """PRBS7, x^7 + x^6 + 1, period 127."""
    return _lfsr(count, seed, 7, 6)


def prbs15(count, seed=0x7FFF):
    """PRBS15, x^15 + x^14 + 1, period 32767."""
    return _lfsr(count, seed, 15, 14)


# ---------------------------------------------------------------
# NRZ piecewise-linear stimulus
# ---------------------------------------------------------------
def nrz_pwl(bits, ui, rise_10_90, low, high, t_start, idle):
    """(time, value) pairs of an NRZ wave with linear edges centred on bit boundaries.

    The level is `idle` until t_start; bit k holds [t_start + k ui, t_start + (k+1) ui).
    Each edge is linear with a 0-100 % time of rise_10_90 / 0.8.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    if not ui > 0 or not rise_10_90 > 0:
        raise ValueError("ui and rise_10_90 must be > 0")
    ramp = rise_10_90 / 0.8
    if ramp > ui:
        raise ValueError(f"0-100 % edge {ramp:g} s is longer than one UI {ui:g} s")
    if t_start < ramp / 2:
        raise ValueError("t_start must leave room for half the first edge")

    # Points closer than this are the same instant written twice.
    merge = 1e-6 * ui
    points = [(0.0, float(idle))]

    def add(time, value):
        last_time, last_value = points[-1]
        if time - last_time <= merge:
            if value != last_value:
                raise ValueError(f"conflicting levels at t = {time:g} s")
            return
        points.append((float(time), float(value)))

    levels = np.where(bits == 1, high, low).astype(float)
    previous = float(idle)
    for k, level in enumerate(levels):
        boundary = t_start + k * ui
        if level != previous:
            add(boundary - ramp / 2, previous)
            add(boundary + ramp / 2, level)
        previous = level
    add(t_start + bits.size * ui, previous)
    return points


def pwl_text(points):
    """Points as the value list of an ngspice PWL source."""
    if len(points) == 0:
        raise ValueError("no points")
    times = np.array([time for time, _ in points], dtype=float)
    values = np.array([value for _, value in points], dtype=float)
    if np.any(~np.isfinite(times)) or np.any(~np.isfinite(values)):
        raise ValueError("PWL points must be finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("PWL times must increase strictly")
    return " ".join(f"{time:.12g} {value:.12g}" for time, value in zip(times, values))

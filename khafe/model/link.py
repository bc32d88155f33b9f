# ---------------------------------------------------------------------------
# link.py    bit-by-bit receive link against the word interface
# ---------------------------------------------------------------------------

from collections import OrderedDict, deque
from dataclasses import dataclass

import numpy as np
from numba import njit

from khafe import prbs
from khafe.lane import CLK_DELAY, TX_START
from khafe.model.tables import UI

WORD_BITS     = 32
MONITOR_BITS  = 16
PULSE_SPAN    = 3.2e-9        # pulse kept after the symbol, s
PULSE_STEP    = UI / 64       # grid of the eyes
CACHE_SIZE    = 4096
NOISE_BLOCK   = 1024          # words of noise drawn at once
# The clock pins' rising crossing, from which the phase tables count. The
# bench clock's edges are centred on CLK_DELAY + k UI.
CLOCK_EDGE    = CLK_DELAY
PATTERNS      = {"prbs7": (prbs.prbs7, 127), "prbs15": (prbs.prbs15, 32767)}


@dataclass(frozen=True)
class Codes:
    delay: int = 0
    taps: tuple = (0, 0, 0, 0, 0)
    trim_even: int = 32
    trim_odd: int = 32
    trim_mon: int = 32
    threshold: int = 32
    phase_data: int = 0
    sel_data: int = 0
    phase_mon: int = 0
    sel_mon: int = 0
    skew: int = 32

    def __post_init__(self):
        object.__setattr__(self, "taps", tuple(int(tap) for tap in self.taps))
        if len(self.taps) != 5 or any(abs(tap) > 31 for tap in self.taps):
            raise ValueError(f"five taps in -31..31 expected, got {self.taps}")
        if not 0 <= self.delay <= 31:
            raise ValueError(f"bad delay code {self.delay}")
        for name in ("trim_even", "trim_odd", "trim_mon", "threshold", "phase_data",
                     "phase_mon", "skew"):
            if not 0 <= getattr(self, name) <= 63:
                raise ValueError(f"bad {name} code {getattr(self, name)}")
        for name in ("sel_data", "sel_mon"):
            if getattr(self, name) not in (0, 1):
                raise ValueError(f"bad {name} {getattr(self, name)}")


# ---------------------------------------------------------------------------
# Slicer decisions
# ---------------------------------------------------------------------------

@njit(cache=True)
def decide(symbols, first, count, lowest, cursors, level, noise, position, spacing):
    """Decisions of one slicer as word bits position + i spacing.

    Decision i samples N = first + 2 i, which is the sum over m of
    symbols[N - m] cursors[m - lowest] plus noise. Symbol k of the pattern sits
    at symbols[reach + k mod period], with the pattern's last reach symbols
    ahead of it, so the sum needs no modulo inside.
    """
    reach = cursors.size
    period = symbols.size - reach
    word = 0
    for i in range(count):
        start = reach + (first + 2 * i - lowest) % period
        total = noise[i]
        for j in range(reach):
            total += symbols[start - j] * cursors[j]
        if total > level:
            word |= 1 << (position + i * spacing)
    return word


@njit(cache=True)
def word_decisions(symbols, first, monitor_first, noise, lowest, cursors, levels):
    """Data and monitor words; row 0 of the packed arrays is the even slicer, then odd, monitor."""
    data = decide(symbols, first, 16, lowest[0], cursors[0], levels[0], noise[:16], 0, 2)
    data |= decide(symbols, first + 1, 16, lowest[1], cursors[1], levels[1], noise[16:32], 1, 2)
    monitor = decide(symbols, monitor_first, 16, lowest[2], cursors[2], levels[2], noise[32:],
                     0, 1)
    return data, monitor


def pulse_cursors(step, wave, offsets, span=PULSE_SPAN):
    """Cursors p(m UI + offset) of each slicer over the kept pulse, packed in rows.

    Returns the first m of every row and the rows, zero-padded to one length.
    """
    lowest = np.array([int(np.ceil(-offset / UI - 1e-9)) for offset in offsets])
    highest = np.array([int(np.floor((span - offset) / UI + 1e-9)) for offset in offsets])
    length = int(np.max(highest - lowest)) + 1
    grid = step * np.arange(wave.size)
    rows = np.zeros((len(offsets), length))
    for row, offset in enumerate(offsets):
        times = offset + UI * np.arange(lowest[row], highest[row] + 1)
        rows[row, :times.size] = np.interp(times, grid, wave)
    return lowest.astype(np.int64), rows


# ---------------------------------------------------------------------------
# Link
# ---------------------------------------------------------------------------

class Link:
    def __init__(self, tables, pattern="prbs7", seed=0x7F, latency_words=2, monitor_lag_bits=0,
                 extra_offset_mv=None, noise=True, rng_seed=1):
        if pattern not in PATTERNS:
            raise ValueError(f"unknown pattern {pattern!r}")
        if latency_words < 0:
            raise ValueError("latency_words must be >= 0")
        if monitor_lag_bits % 2:
            raise ValueError("monitor_lag_bits must be even")
        if tables.phase is None:
            raise ValueError("the tables hold no phase table")
        generator, period = PATTERNS[pattern]
        self.tables = tables
        self.pattern = 2 * generator(period, seed).astype(np.float64) - 1
        self.symbols = None
        self.latency = latency_words
        self.monitor_lag = monitor_lag_bits
        offsets = dict(tables.offsets_mv)
        for name, value in (extra_offset_mv or {}).items():
            if name not in offsets:
                raise ValueError(f"unknown offset {name!r}")
            offsets[name] += value
        self.offsets = {name: 1e-3 * (offsets[name] + offsets["ffe"])
                        for name in ("even", "odd", "mon")}
        self.sigma = 1e-3 * tables.noise_mv if noise else 0.0
        self.rng = np.random.default_rng(rng_seed)
        self.noise_rows = np.zeros((0, WORD_BITS + MONITOR_BITS))
        self.noise_next = 0
        self.words = 0
        self.history = deque()
        self.states = OrderedDict()
        self.prepared = None

    def pulse(self, delay, taps):
        """Slicer-input pulse on the FFT grid, step and samples, for one code set."""
        return self.tables.pulse_wave(delay, list(taps), oversample=4)

    def sample_offsets(self, codes):
        """Delay from bit 0's start at the source to each slicer's sample of bit 0."""
        tables = self.tables
        even = tables.instant("data_even", codes.phase_data, codes.sel_data, codes.skew)
        odd = tables.instant("data_odd", codes.phase_data, codes.sel_data, codes.skew)
        monitor = tables.instant("monitor", codes.phase_mon, codes.sel_mon)
        base = CLOCK_EDGE - TX_START
        # the odd slicer's sample belongs to the position one UI after the edge
        return base + even, base + odd - UI, base + monitor

    def state(self, codes):
        key = (codes.delay, codes.taps, codes.phase_data, codes.sel_data, codes.phase_mon,
               codes.sel_mon, codes.skew)
        if key in self.states:
            self.states.move_to_end(key)
            return self.states[key]
        value = pulse_cursors(*self.pulse(codes.delay, codes.taps), self.sample_offsets(codes))
        self.states[key] = value
        if len(self.states) > CACHE_SIZE:
            self.states.popitem(last=False)
        return value

    def levels(self, codes):
        """Trip point less offset, per slicer, in V."""
        trim = self.tables.trim_mv
        return np.array([1e-3 * trim[codes.trim_even] - self.offsets["even"],
                         1e-3 * trim[codes.trim_odd] - self.offsets["odd"],
                         1e-3 * (trim[codes.trim_mon] + self.tables.threshold_mv[codes.threshold])
                         - self.offsets["mon"]])

    def noise_row(self):
        if self.noise_next >= len(self.noise_rows):
            shape = (NOISE_BLOCK, WORD_BITS + MONITOR_BITS)
            self.noise_rows = (self.sigma * self.rng.standard_normal(shape) if self.sigma
                               else np.zeros(shape))
            self.noise_next = 0
        row = self.noise_rows[self.noise_next]
        self.noise_next += 1
        return row

    def word(self, codes):
        """Advance one word clock: the data and monitor words, bit 0 earliest."""
        if not isinstance(codes, Codes):
            raise TypeError("codes must be a Codes")
        self.history.append(codes)
        while len(self.history) > self.latency + 1:
            self.history.popleft()
        active = self.history[0]
        if self.prepared is None or (self.prepared[0] is not active
                                     and self.prepared[0] != active):
            lowest, cursors = self.state(active)
            self.prepared = (active, lowest, cursors, self.levels(active))
            reach = cursors.shape[1]
            if self.symbols is None or self.symbols.size != self.pattern.size + reach:
                period = self.pattern.size
                self.symbols = self.pattern[np.arange(-reach, period) % period]
        _, lowest, cursors, levels = self.prepared

        noise = self.noise_row()
        first = WORD_BITS * self.words
        self.words += 1
        return word_decisions(self.symbols, first, first - self.monitor_lag, noise, lowest,
                              cursors, levels)

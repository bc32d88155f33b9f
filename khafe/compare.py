# ---------------------------------------------------------------
# compare.py    Bit alignment and error count against sent data
# ---------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np


@dataclass
class AlignResult:
    lag: int
    bits: int
    errors: int
    error_positions: np.ndarray = field(default_factory=lambda: np.zeros(0, dtype=int))


def checked_bits(values, name):
    """values as a 1-D uint8 array of 0/1."""
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    try:
        valid = np.all((array == 0) | (array == 1))
    except TypeError as error:
        raise ValueError(f"{name} must hold only 0 and 1") from error
    if not valid:
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.uint8)


def align(sent, received, max_lag, min_bits):
    """Compare received[i] with sent[i + lag] for lag 0..max_lag; fewest errors wins.

    Ties go to the smaller lag. An inverted stream is counted as errors. Lags that leave
    fewer than min_bits to compare are skipped; ValueError when none is left.
    """
    sent = checked_bits(sent, "sent")
    received = checked_bits(received, "received")
    if max_lag < 0:
        raise ValueError(f"max_lag must be >= 0, got {max_lag}")
    if min_bits < 1:
        raise ValueError(f"min_bits must be >= 1, got {min_bits}")

    best = None
    for lag in range(max_lag + 1):
        count = min(received.size, sent.size - lag)
        # compared count only falls with lag
        if count < min_bits:
            break
        wrong = received[:count] != sent[lag:lag + count]
        errors = int(np.count_nonzero(wrong))
        if best is None or errors < best.errors:
            best = AlignResult(lag, count, errors, np.flatnonzero(wrong))
    if best is None:
        raise ValueError(
            f"only {min(received.size, sent.size)} bits can be compared; {min_bits} needed"
        )
    return best

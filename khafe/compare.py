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


def align(sent, received, max_lag, min_bits, max_lead=0):
    """Compare received[i] with sent[i + lag] for lag -max_lead..max_lag; fewest errors wins.

    A negative lag leaves out received bits taken before the first sent bit. Ties go
    to the smaller lag. An inverted stream is counted as errors. Lags that leave
    fewer than min_bits to compare are skipped; ValueError when none is left.
    """
    sent = checked_bits(sent, "sent")
    received = checked_bits(received, "received")
    if max_lag < 0:
        raise ValueError(f"max_lag must be >= 0, got {max_lag}")
    if max_lead < 0:
        raise ValueError(f"max_lead must be >= 0, got {max_lead}")
    if min_bits < 1:
        raise ValueError(f"min_bits must be >= 1, got {min_bits}")

    best = None
    for lag in range(-max_lead, max_lag + 1):
        skip, start = max(0, -lag), max(0, lag)
        count = min(received.size - skip, sent.size - start)
        if count < min_bits:
            if lag >= 0:
                break
            continue
        wrong = received[skip:skip + count] != sent[start:start + count]
        errors = int(np.count_nonzero(wrong))
        if best is None or errors < best.errors:
            best = AlignResult(lag, count, errors, np.flatnonzero(wrong) + skip)
    if best is None:
        raise ValueError(
            f"only {min(received.size, sent.size)} bits can be compared; {min_bits} needed"
        )
    return best

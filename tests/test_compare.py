# ---------------------------------------------------------------
# test_compare.py    lag search and error count
# ---------------------------------------------------------------
import numpy as np
import pytest

from khafe.compare import align
from khafe.prbs import prbs7

SENT = prbs7(330)


@pytest.mark.parametrize("lag", [0, 20])
def test_align_finds_lag_at_either_end_of_range(lag):
    received = SENT[lag:lag + 280].copy()
    result = align(SENT, received, max_lag=20, min_bits=254)
    assert result.lag == lag
    assert result.bits == 280
    assert result.errors == 0
    assert result.error_positions.size == 0


@pytest.mark.parametrize("lag", [0, 76])
def test_align_skips_lags_with_too_few_bits(lag):
    # 330 sent, 254 received: lag 76 is the last with 254 bits to compare
    received = SENT[lag:lag + 254].copy()
    result = align(SENT, received, max_lag=SENT.size - 1, min_bits=254)
    assert (result.lag, result.bits, result.errors) == (lag, 254, 0)


def test_align_counts_errors_and_positions():
    received = SENT[7:7 + 300].copy()
    received[[5, 100, 299]] ^= 1
    result = align(SENT, received, max_lag=10, min_bits=254)
    assert (result.lag, result.bits, result.errors) == (7, 300, 3)
    assert list(result.error_positions) == [5, 100, 299]


def test_align_counts_inversion_as_errors():
    received = 1 - SENT[:300]
    result = align(SENT, received, max_lag=0, min_bits=254)
    assert result.errors == result.bits == 300


def test_align_finds_received_bits_taken_before_the_first_sent_bit():
    received = np.concatenate(([1, 1, 0], SENT[:280]))
    result = align(SENT, received, max_lag=20, min_bits=254, max_lead=4)
    assert (result.lag, result.bits, result.errors) == (-3, 280, 0)
    received[10] ^= 1
    result = align(SENT, received, max_lag=20, min_bits=254, max_lead=4)
    assert (result.lag, result.errors) == (-3, 1)
    assert list(result.error_positions) == [10]
    # with no received bit allowed before the first sent one, the stream is misaligned
    assert align(SENT, received, max_lag=20, min_bits=254).errors > 50


def test_align_refuses_a_negative_max_lead():
    with pytest.raises(ValueError):
        align(SENT, SENT[:300], max_lag=4, min_bits=254, max_lead=-1)


def test_align_tie_takes_smaller_lag():
    sent = np.tile([0, 1], 200)
    result = align(sent, sent[:300], max_lag=4, min_bits=254)
    assert (result.lag, result.errors) == (0, 0)


@pytest.mark.parametrize(
    "sent, received, max_lag, min_bits",
    [
        (SENT, SENT[:200], 0, 254),
        (SENT[:100], SENT[:300], 0, 254),
        ([], [], 0, 1),
        (SENT, np.where(SENT[:300] == 1, 2, 0), 0, 254),
        (SENT, SENT[:300] * 0.5, 0, 254),
        (SENT, SENT[:300], -1, 254),
    ],
)
def test_align_bad_input_raises(sent, received, max_lag, min_bits):
    with pytest.raises(ValueError):
        align(sent, received, max_lag, min_bits)

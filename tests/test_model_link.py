# ---------------------------------------------------------------------------
# test_model_link.py    link model: bit order, latency, slicers and offsets
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from khafe import prbs
from khafe.lane import TX_START
from khafe.model.link import CLOCK_EDGE, UI, Codes, Link
from khafe.model.tables import reference_tables

MAIN = Codes(taps=[0, 31, 0, 0, 0])


def centred_tables(lead_ui=3, **options):
    """Ideal receiver whose even sample lands mid-symbol, lead_ui symbols ahead of N."""
    start = TX_START + (lead_ui + 0.5) * UI - CLOCK_EDGE - 1.0 * UI
    return reference_tables(phase_start=start, phase_step=UI / 64, **options)


def stream(link, codes, words):
    data, monitor = [], []
    for _ in range(words):
        word, mon = link.word(codes)
        data += [(word >> bit) & 1 for bit in range(32)]
        monitor += [(mon >> bit) & 1 for bit in range(16)]
    return np.array(data), np.array(monitor)


# ---------------------------------------------------------------------------
# Bit order and alignment
# ---------------------------------------------------------------------------

def test_ideal_channel_gives_the_pattern_in_order():
    link = Link(centred_tables(), noise=False)
    codes = Codes(taps=[0, 31, 0, 0, 0], phase_data=0, phase_mon=0)
    data, monitor = stream(link, codes, 8)
    sent = prbs.prbs7(127)
    # sample N sees symbol N + 1: three symbols ahead, less the UI of phase start and
    # the UI by which the main tap trails the pre-cursor tap
    expected = sent[(np.arange(data.size) + 1) % 127]
    assert np.array_equal(data, expected)
    assert np.array_equal(monitor, data.reshape(-1, 32)[:, ::2].reshape(-1))


def test_phase_select_moves_one_bit():
    link = Link(centred_tables(), noise=False)
    base, _ = stream(link, Codes(taps=[0, 31, 0, 0, 0]), 4)
    link = Link(centred_tables(), noise=False)
    late, _ = stream(link, Codes(taps=[0, 31, 0, 0, 0], sel_data=1), 4)
    assert np.array_equal(late[:-1], base[1:])
    assert not np.array_equal(late, base)


def test_monitor_lag():
    lagged = Link(centred_tables(), noise=False, monitor_lag_bits=2)
    data, monitor = stream(lagged, MAIN, 4)
    even = data.reshape(-1, 32)[:, ::2].reshape(-1)
    assert np.array_equal(monitor[1:], even[:-1])
    with pytest.raises(ValueError):
        Link(centred_tables(), monitor_lag_bits=1)


def test_latency_of_a_code_write():
    for latency in (0, 2):
        link = Link(centred_tables(), noise=False, latency_words=latency)
        before, _ = stream(link, MAIN, 3)
        inverted = Codes(taps=[0, -31, 0, 0, 0])
        after, _ = stream(link, inverted, 4)
        reference = Link(centred_tables(), noise=False)
        clean, _ = stream(reference, MAIN, 7)
        words = np.concatenate([before, after]).reshape(-1, 32)
        clean = clean.reshape(-1, 32)
        changed = [not np.array_equal(words[k], clean[k]) for k in range(7)]
        assert changed == [False] * (3 + latency) + [True] * (4 - latency)
        assert np.array_equal(words[3 + latency:], 1 - clean[3 + latency:])


# ---------------------------------------------------------------------------
# Trim, threshold, offsets and noise
# ---------------------------------------------------------------------------

def test_trim_and_offset_signs():
    # 2 mV a code: trim 63 puts the even trip point at +62 mV, past a 40 mV signal
    small = Codes(taps=[0, 2, 0, 0, 0])          # 0.8 V * 2 / 31 = 52 mV
    link = Link(centred_tables(), noise=False)
    data, _ = stream(link, Codes(taps=[0, 2, 0, 0, 0], trim_even=63), 2)
    assert np.all(data[::2] == 0) and np.any(data[1::2] == 1)
    link = Link(centred_tables(), noise=False, extra_offset_mv={"odd": 60.0})
    data, _ = stream(link, small, 2)
    assert np.all(data[1::2] == 1) and np.any(data[::2] == 0)
    link = Link(centred_tables(), noise=False, extra_offset_mv={"ffe": -60.0})
    data, monitor = stream(link, small, 2)
    assert np.all(data == 0) and np.all(monitor == 0)
    with pytest.raises(ValueError):
        Link(centred_tables(), extra_offset_mv={"bogus": 1.0})


def test_monitor_threshold():
    small = Codes(taps=[0, 2, 0, 0, 0], threshold=63)
    link = Link(centred_tables(), noise=False)
    data, monitor = stream(link, small, 2)
    assert np.all(monitor == 0) and np.any(data == 1)
    link = Link(centred_tables(), noise=False)
    _, monitor = stream(link, Codes(taps=[0, 2, 0, 0, 0], threshold=0), 2)
    assert np.all(monitor == 1)


def test_noise_is_seeded_and_sized():
    codes = Codes(taps=[0, 0, 0, 0, 0])
    first, _ = stream(Link(centred_tables(noise_mv=5.0), rng_seed=3), codes, 64)
    again, _ = stream(Link(centred_tables(noise_mv=5.0), rng_seed=3), codes, 64)
    assert np.array_equal(first, again)
    assert 0.45 < first.mean() < 0.55
    # a 4 mV trip point against 5 mV rms noise: Q(0.8) = 21.2 % ones
    shifted, _ = stream(Link(centred_tables(noise_mv=5.0), rng_seed=3),
                        Codes(taps=[0, 0, 0, 0, 0], trim_even=34, trim_odd=34), 256)
    assert shifted.mean() == pytest.approx(0.2119, abs=0.02)


def test_bad_codes_fail():
    with pytest.raises(ValueError):
        Codes(taps=[0, 32, 0, 0, 0])
    with pytest.raises(ValueError):
        Codes(phase_data=64)
    with pytest.raises(ValueError):
        Codes(sel_mon=2)
    with pytest.raises(TypeError):
        Link(centred_tables()).word({"delay": 0})

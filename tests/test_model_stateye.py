# ---------------------------------------------------------------------------
# test_model_stateye.py    statistical eye, bathtub and model eye
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from khafe.model import stateye
from khafe.model.link import Codes
from khafe.model.tables import UI, reference_tables

STEP = UI / 64


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def points_pulse(times_ui, values):
    t = np.arange(0.0, 20 * UI, STEP)
    return t, np.interp(t, UI * np.asarray(times_ui), values, left=0.0, right=0.0)


# ---------------------------------------------------------------------------
# Error rate of a two-cursor pulse
# ---------------------------------------------------------------------------

def test_two_cursor_error_rate_by_hand():
    main, post, sigma = 0.100, 0.030, 0.010
    # each symbol errs by Q((main - post) / sigma) or Q((main + post) / sigma), half the time each
    expected = 0.5 * (q(7.0) + q(13.0))
    assert stateye.error_rate(main, [post], 0.0, sigma) == pytest.approx(expected, rel=0.02)
    # a trip point at +20 mV: ones err by Q(5) and Q(11), zeros by Q(9) and Q(15)
    shifted = 0.25 * (q(5.0) + q(11.0) + q(9.0) + q(15.0))
    assert stateye.error_rate(main, [post], 0.020, sigma) == pytest.approx(shifted, rel=0.02)
    assert stateye.error_rate(main, [post], -0.020, sigma) == pytest.approx(shifted, rel=0.02)


def test_isi_distribution():
    values, pmf = stateye.isi_distribution([0.010, 0.004])
    levels = {round(v * 1e3, 3): p for v, p in zip(values, pmf) if p > 0}
    assert levels == {-14.0: 0.25, -6.0: 0.25, 6.0: 0.25, 14.0: 0.25}


# ---------------------------------------------------------------------------
# Bathtub of a triangular pulse
# ---------------------------------------------------------------------------

def test_triangle_margin_by_hand():
    # main A (1 - |x|) and one neighbour A |x|: the worse symbol errs by
    # Q(A (1 - 2 |x|) / sigma) a quarter of the time, so 1e-12 needs 6.85 sigma
    amplitude, sigma = 0.100, 0.002
    t, pulse = points_pulse([4, 5, 6], [0.0, amplitude, 0.0])
    tub = stateye.bathtub(t, pulse, 5 * UI, 0.0, sigma, jitter=0.0)
    expected = 1 - 6.85 * sigma / amplitude
    assert tub.margin_ui == pytest.approx(expected, abs=3 / stateye.PHASE_STEPS)
    # twice the noise closes it by twice as much
    wider = stateye.bathtub(t, pulse, 5 * UI, 0.0, 2 * sigma, jitter=0.0)
    assert wider.margin_ui == pytest.approx(1 - 13.7 * sigma / amplitude,
                                            abs=3 / stateye.PHASE_STEPS)


def test_jitter_narrows_the_margin():
    t, pulse = points_pulse([4, 5, 6], [0.0, 0.1, 0.0])
    still = stateye.bathtub(t, pulse, 5 * UI, 0.0, 0.002, jitter=0.0)
    shaken = stateye.bathtub(t, pulse, 5 * UI, 0.0, 0.002, jitter=2e-12)
    assert shaken.margin_ui < still.margin_ui - 0.05


def test_margin_takes_the_worse_slicer():
    tables = reference_tables(lambda f: 1 / (1 + 1j * f / 4e9), noise_mv=2.0)
    instants = (0.9 * UI, 0.9 * UI)
    # the odd slicer's trip point 40 mV off centre, then the even one's
    odd_off = Codes(taps=[0, 31, 0, 0, 0], trim_odd=52)
    even_off = Codes(taps=[0, 31, 0, 0, 0], trim_even=52)
    margin, tubs = stateye.timing_margin(tables, odd_off, instants=instants)
    swapped, swapped_tubs = stateye.timing_margin(tables, even_off, instants=instants)
    assert margin == pytest.approx(swapped) == min(tub.margin_ui for tub in tubs)
    assert tubs[0].margin_ui > tubs[1].margin_ui + 0.02
    assert swapped_tubs[1].margin_ui > swapped_tubs[0].margin_ui + 0.02


def test_closed_eye_has_no_margin():
    t, pulse = points_pulse([4, 5, 6], [0.0, 0.01, 0.0])
    assert stateye.bathtub(t, pulse, 5 * UI, 0.0, 0.005).margin_ui == 0.0
    with pytest.raises(ValueError):
        stateye.bathtub(t, pulse, 5 * UI, 0.0, -1.0)


# ---------------------------------------------------------------------------
# Model eye with the lane's definition
# ---------------------------------------------------------------------------

def test_fir_eye_by_peak_distortion():
    # cursors 0.1, 0.4, 0.15, -0.05: 2 (0.4 - 0.1 - 0.15 - 0.05) = 0.2 V
    t, pulse = points_pulse([1, 2, 3, 4, 5, 6], [0.0, 0.1, 0.4, 0.15, -0.05, 0.0])
    opening = stateye.wave_eye(t, pulse, stateye.prbs.prbs7(330))
    assert opening.height == pytest.approx(0.2, abs=1e-6)


def test_single_pole_eye():
    # rectangular symbol of A through exp(-t / tau), sampled at its end:
    # main A (1 - a), post cursors A (1 - a) a^k, eye 2 A (1 - 2 a)
    amplitude, tau = 0.2, UI / 2
    a = math.exp(-UI / tau)
    t = np.arange(0.0, 20 * UI, STEP)
    pulse = np.where(t < UI, amplitude * (1 - np.exp(-t / tau)),
                     amplitude * (1 - a) * np.exp(-(t - UI) / tau))
    opening = stateye.wave_eye(t, pulse, stateye.prbs.prbs7(330))
    assert opening.height == pytest.approx(2 * amplitude * (1 - 2 * a), rel=0.01)


def test_ideal_channel_model_eye():
    tables = reference_tables()
    opening = stateye.model_eye(tables, Codes(taps=[0, 31, 0, 0, 0]))
    assert opening.height == pytest.approx(1.6, rel=0.01)
    assert opening.width > 0.7
    half = stateye.model_eye(tables, Codes(taps=[0, 15, 0, 0, 0]))
    assert half.height == pytest.approx(1.6 * 15 / 31, rel=0.01)


def test_centre_and_nearest_phase():
    from khafe.lane import TX_START
    from khafe.model.link import CLOCK_EDGE
    # the main tap's symbol lies on [1, 2] UI, so the eye centre is 1.5 UI
    tables = reference_tables(lambda f: 1 / (1 + 1j * f / 10e9),
                              phase_start=TX_START - CLOCK_EDGE, phase_step=UI / 64)
    codes = Codes(taps=[0, 31, 0, 0, 0])
    even, odd = stateye.centred_offsets(tables, codes)
    assert even == odd
    assert (even / UI) % 1.0 == pytest.approx(0.5 + 0.1, abs=0.1)
    # code k puts the even sample k / 64 UI after the symbol grid
    chosen, distance = stateye.nearest_phase(tables, codes, even)
    assert chosen.phase_data == round(64 * ((even / UI) % 1.0)) % 64
    assert distance <= 0.5 / 64 + 1e-9
    closed = Codes(taps=[0, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        stateye.centred_offsets(tables, closed)

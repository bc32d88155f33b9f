# ---------------------------------------------------------------
# test_eye.py    eye opening, width, centre and sampling offset
# ---------------------------------------------------------------
import numpy as np
import pytest

from khafe.eye import eye, instant_pair, offset_ui, signed_offset_ui, worst_offset_ui
from khafe.prbs import prbs7

UI = 62.5e-12
T_BEGIN = 100e-12
VCM = 0.35
AMPLITUDE = 0.05

# Bit shape over one UI: open on (0.2, 0.8) UI, flat top on [0.45, 0.55] UI, dips between.
SHAPE_PHASE = [0.0, 0.1, 0.2, 0.45, 0.55, 0.8, 0.9, 1.0]
SHAPE_VALUE = [0.0, -0.5, 0.0, 1.0, 1.0, 0.0, -0.5, 0.0]


def shape(phase):
    return np.interp(phase, SHAPE_PHASE, SHAPE_VALUE)


def wave(bits, bit_shape, points_per_ui=640):
    """VCM + (2b - 1) a shape(phase) per slot; every third bit is 1.5 times larger."""
    bits = np.asarray(bits)
    t = T_BEGIN + (np.arange(bits.size * points_per_ui + 1) / points_per_ui) * UI
    slot = np.minimum(np.arange(t.size) // points_per_ui, bits.size - 1)
    phase = (np.arange(t.size) - slot * points_per_ui) / points_per_ui
    amplitude = AMPLITUDE * np.where(slot % 3 == 0, 1.5, 1.0)
    polarity = 2.0 * bits[slot] - 1.0
    return t, VCM + polarity * amplitude * bit_shape(phase)


BITS = prbs7(100)


# ---------------------------------------------------------------
# open eye
# ---------------------------------------------------------------
def test_known_eye_height_width_centre():
    t, v = wave(BITS, shape)
    result = eye(t, v, BITS, UI, T_BEGIN)
    assert result.height == pytest.approx(0.100, abs=1e-9)
    assert result.width == pytest.approx(0.6, abs=1 / 64)
    assert result.centre == pytest.approx(T_BEGIN + 0.5 * UI, rel=0, abs=1e-18)
    assert result.phase_step == pytest.approx(UI / 64, rel=1e-12, abs=0)
    assert result.shift == 0
    # inner levels at the centre phase
    assert result.upper[32] == pytest.approx(VCM + AMPLITUDE)
    assert result.lower[32] == pytest.approx(VCM - AMPLITUDE)


@pytest.mark.parametrize("delay", [0, 3])
def test_eye_finds_shift_at_either_end_of_range(delay):
    filler = np.array([1, 0, 1], dtype=np.uint8)
    t, v = wave(np.concatenate((filler[:delay], BITS, filler[delay:])), shape)
    result = eye(t, v, BITS, UI, T_BEGIN, max_shift=3)
    assert result.shift == delay
    assert result.height == pytest.approx(0.100, abs=1e-9)
    assert result.centre == pytest.approx(T_BEGIN + (delay + 0.5) * UI, rel=0, abs=1e-18)


def test_eye_run_goes_on_into_the_next_shift():
    # Bit j's eye lies on (0.7, 1.3) UI from t0: the end of shift 0 and the start of shift 1.
    t, v = wave(BITS, shape)
    step = UI / 64
    t0 = T_BEGIN + 0.5 * UI + 0.3 * step
    result = eye(t, v, BITS[1:-2], UI, t0, max_shift=1)
    assert result.height == pytest.approx(0.100, abs=1e-9)
    assert result.width == pytest.approx(0.6, abs=1 / 64)
    assert result.centre == pytest.approx(T_BEGIN + 1.5 * UI, rel=0, abs=step)


def test_eye_open_at_the_end_of_the_shifts_raises():
    # the same eye with no shift after it: its right edge is never seen
    t, v = wave(BITS, shape)
    with pytest.raises(ValueError, match="open at an end"):
        eye(t, v, BITS[1:-2], UI, T_BEGIN + 0.5 * UI + 0.3 * UI / 64)


def test_closed_eye_reports_negative_height():
    t, v = wave(BITS, lambda phase: shape(phase) - 1.5)
    result = eye(t, v, BITS, UI, T_BEGIN + 0.3 * UI / 64)
    assert result.height == pytest.approx(-0.075, abs=1e-9)
    assert result.width == 0.0


# ---------------------------------------------------------------
# bad input
# ---------------------------------------------------------------
def test_eye_bad_input_raises():
    t, v = wave(BITS, shape)
    with pytest.raises(ValueError):
        eye(t, v, BITS, UI, T_BEGIN - UI)
    with pytest.raises(ValueError):
        eye(t, v, BITS, UI, T_BEGIN, max_shift=1)
    with pytest.raises(ValueError):
        eye(t, v, np.zeros(100, dtype=np.uint8), UI, T_BEGIN)
    with pytest.raises(ValueError):
        eye(t, np.where(t > 2e-9, np.nan, v), BITS, UI, T_BEGIN)
    with pytest.raises(ValueError):
        eye(t, v, BITS, 0.0, T_BEGIN)


# ---------------------------------------------------------------
# sampling instant offsets
# ---------------------------------------------------------------
def test_offset_ui_wraps_to_half_ui():
    centre = 1e-9
    assert offset_ui(centre + 0.1 * UI, centre, UI) == pytest.approx(0.1)
    assert offset_ui(centre - 0.3 * UI, centre, UI) == pytest.approx(0.3)
    assert offset_ui(centre + 2.7 * UI, centre, UI) == pytest.approx(0.3)
    assert offset_ui(centre + 0.5 * UI, centre, UI) == pytest.approx(0.5)
    assert offset_ui(centre - 5 * UI, centre, UI) == pytest.approx(0.0)


def test_worst_offset_ui_takes_larger_in_either_order():
    centre = 1e-9
    near, far = centre + 0.05 * UI, centre + 1.3 * UI
    assert worst_offset_ui([near, far], centre, UI) == pytest.approx(0.3)
    assert worst_offset_ui([far, near], centre, UI) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        worst_offset_ui([], centre, UI)


def test_signed_offset_ui_keeps_the_sign():
    centre = 1e-9
    assert signed_offset_ui(centre + 0.1 * UI, centre, UI) == pytest.approx(0.1)
    assert signed_offset_ui(centre - 0.2 * UI, centre, UI) == pytest.approx(-0.2)
    assert signed_offset_ui(centre + 3.2 * UI, centre, UI) == pytest.approx(0.2)
    assert signed_offset_ui(centre - 4.1 * UI, centre, UI) == pytest.approx(-0.1)
    with pytest.raises(ValueError):
        signed_offset_ui(float("nan"), centre, UI)
    with pytest.raises(ValueError):
        signed_offset_ui(centre, centre, 0.0)


def test_instant_pair_spacing_and_midpoint():
    centre = 1e-9
    # odd 0.06 UI early against even, one UI later in time
    even = centre + 0.02 * UI
    odd = centre + UI - 0.04 * UI
    early, late, spacing, midpoint = instant_pair(even, odd, centre, UI)
    assert early == pytest.approx(0.02)
    assert late == pytest.approx(-0.04)
    assert spacing == pytest.approx(-0.06)
    assert midpoint == pytest.approx(-0.01)
    # swapped roles give the opposite spacing and the same midpoint
    early, late, spacing, midpoint = instant_pair(odd, even + UI, centre, UI)
    assert spacing == pytest.approx(0.06)
    assert midpoint == pytest.approx(-0.01)


def test_instant_pair_unwraps_across_half_ui():
    centre = 1e-9
    even = centre + 0.48 * UI
    odd = centre + UI - 0.48 * UI + UI
    early, late, spacing, midpoint = instant_pair(even, odd, centre, UI)
    assert spacing == pytest.approx(0.04)
    assert abs(midpoint) == pytest.approx(0.5)

# ---------------------------------------------------------------------------
# test_delaymargin.py    best delay code, its guard and the tap fit
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from khafe import delaymargin
from khafe.model.tables import UI


def hill(best, top=0.6, slope=0.05):
    codes = np.arange(32)
    return np.clip(top - slope * np.abs(codes - best), 0, None)


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

def test_summary_finds_the_best_code_and_its_neighbours():
    result = delaymargin.summary(hill(9))
    assert (result.best, result.near_low, result.near_high) == (9, 9, 9)
    assert result.margin_ui == pytest.approx(0.6)
    assert result.inside
    wide = delaymargin.summary(hill(9, slope=0.01))
    assert (wide.near_low, wide.near_high) == (6, 12)


def test_summary_in_both_orders():
    margins = hill(5) + 0.001 * np.arange(32)
    forward = delaymargin.summary(margins)
    backward = delaymargin.summary(margins[::-1])
    assert forward.best == 5 and backward.best == 26
    assert forward.margin_ui == pytest.approx(backward.margin_ui)


def test_summary_flags_a_best_code_at_the_guard():
    assert not delaymargin.summary(hill(1)).inside
    assert delaymargin.summary(hill(2)).inside
    assert delaymargin.summary(hill(29)).inside
    assert not delaymargin.summary(hill(30)).inside


def test_summary_puts_a_tie_in_its_middle():
    margins = np.zeros(32)
    margins[3:8] = 0.5
    assert delaymargin.summary(margins).best == 5


@pytest.mark.parametrize("margins", [np.zeros(32), hill(4)[:31], np.append(hill(4)[:31], np.nan),
                                     np.append(hill(4)[:31], -0.1)])
def test_summary_refuses_a_closed_short_or_garbled_table(margins):
    with pytest.raises(ValueError):
        delaymargin.summary(margins)


# ---------------------------------------------------------------------------
# Tap fit
# ---------------------------------------------------------------------------

def test_fit_inverts_a_known_tap_spacing():
    # each tap is a narrow pulse one UI after the one before, so the fit needs only the main tap
    t = np.arange(0, 12 * UI, UI / 16)
    unit = np.array([np.interp(t, [(k + 1) * UI - UI / 4, (k + 1) * UI, (k + 1) * UI + UI / 4],
                               [0, 1e-3, 0]) for k in range(5)])
    taps = delaymargin.fitted_taps(unit, t, 2 * UI)
    assert taps == (0, delaymargin.MAIN_TARGET, 0, 0, 0)
    assert delaymargin.distortion(unit, t, 2 * UI, taps) == pytest.approx(0.0)


def test_fit_cancels_a_post_cursor_with_the_right_sign():
    # a channel with a post-cursor of half the main: the next tap must go negative
    t = np.arange(0, 12 * UI, UI / 16)
    centres = [(k + 1) * UI for k in range(5)]

    def spike(at, height):
        return np.interp(t, [at - UI / 4, at, at + UI / 4], [0, height, 0])

    unit = np.array([spike(c, 1e-3) + spike(c + UI, 0.5e-3) for c in centres])
    taps = delaymargin.fitted_taps(unit, t, 2 * UI)
    assert taps[1] > 0 and taps[2] < 0
    assert taps[2] / taps[1] == pytest.approx(-0.5, abs=0.05)
    assert delaymargin.distortion(unit, t, 2 * UI, taps) < delaymargin.distortion(
        unit, t, 2 * UI, (0, taps[1], 0, 0, 0))

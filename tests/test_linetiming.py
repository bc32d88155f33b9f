# ---------------------------------------------------------------------------
# test_linetiming.py    line changes against clk2g and the constraints' delays
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from khafe import linetiming

VDD = 0.7
PERIOD = 500e-12
STEP = 1e-12
EDGE = 2e-12                  # 0 to 100 % ramp


def ramp_wave(t, times, start_high=False):
    """Full-swing wave that toggles at each time, crossing vdd / 2 there."""
    level = np.full_like(t, VDD if start_high else 0.0)
    high = start_high
    for when in times:
        step = np.clip((t - when) / EDGE + 0.5, 0, 1)
        level = level + (step * (-VDD if high else VDD))
        high = not high
    return level


def clock(t, first=20e-12, count=8):
    """clk2g rising at first + k PERIOD and falling half a period later."""
    times = []
    for k in range(count):
        times += [first + k * PERIOD, first + (k + 0.5) * PERIOD]
    return ramp_wave(t, times)


T = np.arange(0, 9 * PERIOD, STEP)
CLK = clock(T)


def line(delays_ps, first=20e-12):
    """A line that changes delays_ps[k] after rising edge k + 1."""
    return ramp_wave(T, [first + (k + 1) * PERIOD + 1e-12 * d for k, d in enumerate(delays_ps)])


def test_known_delays_give_earliest_and_latest():
    lines = {"d0": line([330, 331, 329]), "m0": line([310, 312, 311])}
    earliest, latest, count = linetiming.line_changes(T, CLK, lines, VDD, 0)
    assert earliest == pytest.approx(310e-12, abs=0.5e-12)
    assert latest == pytest.approx(331e-12, abs=0.5e-12)
    assert count == 6


def test_worst_is_the_same_in_both_orders():
    early, late = line([300, 300]), line([350, 350])
    one = linetiming.line_changes(T, CLK, {"a": early, "b": late}, VDD, 0)
    two = linetiming.line_changes(T, CLK, {"a": late, "b": early}, VDD, 0)
    assert one == pytest.approx(two)
    assert one[0] == pytest.approx(300e-12, abs=0.5e-12)
    assert one[1] == pytest.approx(350e-12, abs=0.5e-12)


def test_delay_is_taken_from_the_rising_edge_not_the_falling_one():
    # 330 ps after the rising edge is 80 ps after the falling one
    earliest, latest, _ = linetiming.line_changes(T, CLK, {"d0": line([330])}, VDD, 0)
    assert latest == pytest.approx(330e-12, abs=0.5e-12)
    inverted = VDD - CLK
    _, from_fall, _ = linetiming.line_changes(T, inverted, {"d0": line([330])}, VDD, 0)
    assert from_fall == pytest.approx(80e-12, abs=0.5e-12)


def test_change_soon_after_an_edge_is_early_not_late():
    earliest, latest, _ = linetiming.line_changes(T, CLK, {"d0": line([5, 340])}, VDD, 0)
    assert earliest == pytest.approx(5e-12, abs=0.5e-12)
    assert latest == pytest.approx(340e-12, abs=0.5e-12)


def test_changes_before_the_window_are_left_out():
    wave = line([100, 330, 330])
    start = 20e-12 + 2 * PERIOD - 10e-12
    earliest, _, count = linetiming.line_changes(T, CLK, {"d0": wave}, VDD, start)
    assert earliest == pytest.approx(330e-12, abs=0.5e-12)
    assert count == 2


def test_margins_against_the_constraints():
    figures = linetiming.margins(T, CLK, {"d0": line([300, 348])}, VDD, 0, (375e-12, 275e-12))
    assert figures["line_setup_margin_ps"] == pytest.approx(27, abs=0.5)
    assert figures["line_hold_margin_ps"] == pytest.approx(25, abs=0.5)
    late = linetiming.margins(T, CLK, {"d0": line([300, 348])}, VDD, 0, (200e-12, 40e-12))
    assert late["line_setup_margin_ps"] == pytest.approx(-148, abs=0.5)


def test_a_quiet_line_fails():
    with pytest.raises(ValueError, match="does not change"):
        linetiming.line_changes(T, CLK, {"d0": np.zeros_like(T)}, VDD, 0)


def test_a_stopped_clock_fails():
    with pytest.raises(ValueError, match="rising clock edges"):
        linetiming.line_changes(T, np.zeros_like(T), {"d0": line([330])}, VDD, 0)


def test_no_lines_fail():
    with pytest.raises(ValueError, match="no lines"):
        linetiming.line_changes(T, CLK, {}, VDD, 0)


# ---------------------------------------------------------------------------
# Constraints
# ---------------------------------------------------------------------------

def test_constraints_give_their_plain_numbers(tmp_path):
    sdc = tmp_path / "c.sdc"
    sdc.write_text("set line_period 500\nset line_input_max 375\nset line_input_min 275\n")
    high, low = linetiming.input_delays(sdc)
    assert high == pytest.approx(375e-12)
    assert low == pytest.approx(275e-12)


@pytest.mark.parametrize("text, message", [
    ("set line_input_min 275\n", "line_input_max 0 times"),
    ("set line_input_max [expr {0.4 * 500}]\nset line_input_min 40\n", "not a number"),
    ("set line_input_max 375\nset line_input_max 380\nset line_input_min 275\n", "2 times"),
    ("set line_input_max 275\nset line_input_min 375\n", "not within"),
])
def test_garbled_constraints_fail(tmp_path, text, message):
    sdc = tmp_path / "c.sdc"
    sdc.write_text(text)
    with pytest.raises(ValueError, match=message):
        linetiming.input_delays(sdc)


def test_missing_constraints_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        linetiming.input_delays(tmp_path / "none.sdc")


def test_project_constraints_parse():
    high, low = linetiming.input_delays()
    assert 0 < low <= high < PERIOD

# ---------------------------------------------------------------------------
# test_clock_phase.py    bench clock phase of the lane and the model
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from khafe import lane

ROOT = Path(__file__).resolve().parent.parent


def in_fresh_python(code, phase):
    """Output of code in a new interpreter, with the clock phase set or left out."""
    environment = {name: value for name, value in os.environ.items() if name != lane.PHASE_ENV}
    if phase is not None:
        environment[lane.PHASE_ENV] = phase
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout, done.stderr


# ---------------------------------------------------------------------------
# Reading the phase
# ---------------------------------------------------------------------------

def test_phase_left_out_keeps_the_base_edge():
    assert lane.clock_delay({}) == lane.CLK_BASE == 20e-12


def test_phase_zero_gives_exactly_the_base_edge():
    assert lane.clock_delay({lane.PHASE_ENV: "0"}) == lane.CLK_BASE
    assert lane.clock_delay({lane.PHASE_ENV: "0.0"}) == lane.CLK_BASE


@pytest.mark.parametrize("text, expected_ps", [("0.25", 35.625), ("0.5", 51.25),
                                               ("1.5", 113.75)])
def test_phase_moves_the_edge_later_in_ui(text, expected_ps):
    assert lane.clock_delay({lane.PHASE_ENV: text}) == pytest.approx(expected_ps * 1e-12,
                                                                      abs=1e-18)


@pytest.mark.parametrize("text", ["", "abc", "0.25ui", "nan", "inf", "-0.25", "2", "2.5"])
def test_garbled_or_out_of_range_phase_fails(text):
    with pytest.raises(ValueError):
        lane.clock_delay({lane.PHASE_ENV: text})


def test_garbled_phase_stops_the_import():
    code, _, error = in_fresh_python("import khafe.lane", "quarter")
    assert code != 0
    assert lane.PHASE_ENV in error


# ---------------------------------------------------------------------------
# Lane and model follow one edge
# ---------------------------------------------------------------------------

PROBE = ("from khafe import lane\n"
         "from khafe.model import link\n"
         "positive, _ = lane.clock_pwl(2e-9)\n"
         "print(lane.CLK_DELAY, link.CLOCK_EDGE, positive[:400])\n")


def first_rise(pwl):
    values = np.array(pwl.split(), dtype=float)
    t, v = values[0::2], values[1::2]
    grid = np.arange(0, 1e-9, 0.05e-12)
    level = lane.CLK_COMMON + lane.CLK_SWING / 4
    wave = np.interp(grid, t, v)
    return grid[np.argmax(wave > level)]


@pytest.mark.parametrize("phase, shift_ui", [(None, 0.0), ("0.25", 0.25), ("0.5", 0.5)])
def test_lane_and_model_take_the_same_moved_edge(phase, shift_ui):
    code, output, error = in_fresh_python(PROBE, phase)
    assert code == 0, error
    delay, edge = (float(word) for word in output.split()[:2])
    assert delay == edge
    assert delay == pytest.approx(lane.CLK_BASE + shift_ui * lane.UI, abs=1e-18)


def test_moved_clock_rises_later_by_the_phase():
    base = first_rise(lane.clock_pwl(2e-9)[0])
    code, output, error = in_fresh_python(
        "from khafe import lane\nprint(lane.clock_pwl(2e-9)[0])", "0.25")
    assert code == 0, error
    assert first_rise(output) - base == pytest.approx(0.25 * lane.UI, abs=0.2e-12)


def test_default_deck_is_unchanged_by_a_zero_phase(tmp_path):
    script = ("import sys\n"
              "from khafe import lane, prbs\n"
              "codes = lane.Codes(dly=7, taps=[(3, 1), (24, 0), (9, 1), (4, 1), (2, 1)], "
              "trim_even=30, trim_odd=33, trim_mon=31, vth=32, phase_data=20, phase_mon=41)\n"
              "bits = prbs.prbs7(lane.BITS, 0x7F)\n"
              "stop = lane.TX_START + lane.BITS * lane.UI\n"
              "sys.stdout.write(lane.build_deck('h.sp', 'n.sp', codes, bits, stop, 'l.dat'))\n")
    decks = [in_fresh_python(script, phase) for phase in (None, "0", "0.25")]
    assert all(code == 0 for code, _, _ in decks)
    assert decks[0][1] == decks[1][1]
    assert decks[0][1] != decks[2][1]

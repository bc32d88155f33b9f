# ---------------------------------------------------------------
# test_energy.py    supply energy per bit
# ---------------------------------------------------------------
import numpy as np
import pytest

from khafe.energy import energy_per_bit

T = np.linspace(0.0, 10e-9, 101)
# 1 mA rising to 1.5 mA
CURRENT = 1e-3 + 0.5e-3 * T / 10e-9


def test_energy_of_linear_current_with_window_off_grid():
    t_start, t_stop = 1.234e-9, 7.891e-9
    mean = 1e-3 + 0.5e-3 * (t_start + t_stop) / 2 / 10e-9
    expected = 0.7 * mean / 16e9
    energy = energy_per_bit(T, CURRENT, 0.7, t_start, t_stop, 16e9)
    assert energy == pytest.approx(expected, rel=1e-12, abs=0)


def test_energy_of_sine_current():
    t = np.linspace(0.0, 10e-9, 20001)
    period = 3.3e-9
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * t / period)
    t_start, t_stop = 0.4e-9, 2.05e-9
    # exact mean of the sine over the window
    swing = np.cos(2 * np.pi * t_start / period) - np.cos(2 * np.pi * t_stop / period)
    mean = 1e-3 + 0.5e-3 * period / (2 * np.pi) * swing / (t_stop - t_start)
    energy = energy_per_bit(t, current, 0.7, t_start, t_stop, 16e9)
    assert energy == pytest.approx(0.7 * mean / 16e9, rel=1e-6, abs=0)


def test_energy_of_pulsed_current():
    # 2 mA for half of every 1 ns; 50 fs edges
    offsets = (0.0, 50e-15, 0.5e-9, 0.5e-9 + 50e-15)
    t = np.sort(np.concatenate([np.arange(10) * 1e-9 + offset for offset in offsets]))
    current = np.tile([0.0, 2e-3, 2e-3, 0.0], 10)
    energy = energy_per_bit(t, current, 0.7, 1e-9, 9e-9, 16e9)
    assert energy == pytest.approx(43.75e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize(
    "t, current, t_start, t_stop",
    [
        (T, -CURRENT, 1e-9, 2e-9),
        (T, CURRENT, 2e-9, 2e-9),
        (T, CURRENT, 3e-9, 2e-9),
        (T, CURRENT, -1e-9, 2e-9),
        (T, CURRENT, 1e-9, 11e-9),
        (T, np.where(T > 5e-9, np.nan, CURRENT), 1e-9, 2e-9),
        (T, CURRENT[:-1], 1e-9, 2e-9),
    ],
)
def test_energy_bad_input_raises(t, current, t_start, t_stop):
    with pytest.raises(ValueError):
        energy_per_bit(t, current, 0.7, t_start, t_stop, 16e9)

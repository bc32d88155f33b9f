# ---------------------------------------------------------------------------
# test_model_channel.py    channel fit, pulse and FFT route
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest
from scipy.signal import fftconvolve

from khafe.model import ac, channel

CASES = Path(__file__).resolve().parent / "cases"
UI = channel.UI
AMPLITUDE = channel.TX_AMPLITUDE
RAMP = channel.TX_RISE / 0.8


def trapezoid(t):
    """The sent symbol by hand: ramps centred on 0 and one UI."""
    rise = np.clip((t + RAMP / 2) / RAMP, 0, 1)
    fall = np.clip((t - UI + RAMP / 2) / RAMP, 0, 1)
    return AMPLITUDE * (rise - fall)


def single_pole_pulse(t, tau):
    """Trapezoid through 1 / (1 + s tau), by direct convolution on a fine grid."""
    step = 0.02e-12
    grid = np.arange(-RAMP, t[-1] + step, step)
    kernel = np.exp(-(np.arange(0, 20 * tau, step) + step / 2) / tau) * step / tau
    out = fftconvolve(trapezoid(grid), kernel)[:grid.size]
    return np.interp(t, grid, out)


# ---------------------------------------------------------------------------
# Ideal and single-pole channels
# ---------------------------------------------------------------------------

def test_ideal_channel_gives_the_sent_pulse():
    fit = channel.ChannelFit(delay=0.0, poles=np.array([]), residues=np.array([]),
                             constant=1.0, proportional=0.0)
    t = np.arange(-50e-12, 150e-12, 0.25e-12)
    assert np.max(np.abs(fit.pulse(t) - trapezoid(t))) < 1e-9
    assert fit.pulse(np.array([UI / 2]))[0] == pytest.approx(0.8)


def test_ideal_channel_by_fft():
    f = channel.uniform_grid()
    t = np.arange(-40e-12, 150e-12, 0.5e-12)
    pulse = channel.spectrum_to_pulse(f, channel.source_spectrum(f), t)
    # the grid stops at 64 GHz, so the edges ring; compare away from them
    away = (np.abs(t) > 15e-12) & (np.abs(t - UI) > 15e-12)
    assert np.max(np.abs(pulse - trapezoid(t))[away]) < 0.02 * AMPLITUDE
    assert np.sum(pulse) * 0.5e-12 == pytest.approx(AMPLITUDE * UI, rel=0.01)


def test_single_pole_pulse_and_delay():
    tau, delay = 20e-12, 100e-12
    fit = channel.ChannelFit(delay=delay, poles=np.array([-1 / tau + 0j]),
                             residues=np.array([1 / tau + 0j]), constant=0.0, proportional=0.0)
    t = np.arange(0, 400e-12, 0.5e-12)
    expected = single_pole_pulse(t - delay, tau)
    assert np.max(np.abs(fit.pulse(t) - expected)) < 1e-3
    # peak near the end of the symbol, 0.8 (1 - exp(-UI / tau)) for sharp edges
    assert np.max(fit.pulse(t)) == pytest.approx(AMPLITUDE * (1 - np.exp(-UI / tau)), rel=0.05)
    assert t[np.argmax(fit.pulse(t))] == pytest.approx(delay + UI, abs=RAMP)
    f = np.array([1e9, 8e9])
    assert np.allclose(fit.response(f),
                       np.exp(-2j * np.pi * f * delay) / (1 + 2j * np.pi * f * tau))


def test_fit_recovers_delay_and_pulse():
    f = channel.uniform_grid()
    delay = 200e-12
    h = 0.5 * np.exp(-2j * np.pi * f * delay) / (1 + 1j * f / 5e9) / (1 + 1j * f / 20e9)
    fit = channel.fit_channel(f, h)
    assert fit.delay == pytest.approx(delay, abs=3e-12)
    t = np.arange(0, 1.5e-9, 0.5e-12)
    error, reference = channel.pulse_error(fit, f, h, t)
    assert error < 0.01 * reference.max()
    # a fit to twice the channel must not pass as this one
    wrong, _ = channel.pulse_error(fit, f, 2 * h, t)
    assert wrong > 0.3 * reference.max()


def ladder_case():
    """The ladder's .ac at tt up to 40 GHz (python3 -m tests.cases.channel_ladder)."""
    f, columns = ac.read_table(CASES / "channel_ladder_tt.txt", ["h"])
    return f, columns["h"]


def test_fit_holds_the_ladder_dc_transfer():
    # fitted from 50 MHz up alone, this ladder lands at 0.450 at 0 Hz
    f, h = ladder_case()
    assert f[0] == 0 and h[0].real == pytest.approx(0.486, abs=0.001)
    for scale in (1.0, 0.9):
        fit = channel.fit_channel(f, scale * h)
        assert fit.dc() == pytest.approx(scale * h[0].real, rel=0.01)
        below = np.linspace(0, f[1], 11)
        assert np.abs(fit.response(below)) == pytest.approx(scale * np.abs(h[0]), rel=0.01)


def test_ladder_fit_pulse():
    f, h = ladder_case()
    fit = channel.fit_channel(f, h)
    t = np.arange(0, 4e-9, 0.5e-12)
    error, reference = channel.pulse_error(fit, f, h, t)
    assert error < 0.01 * reference.max()
    # cursors over 200 UI add up to the 0 Hz transfer of the sent symbol
    cursors = fit.pulse(fit.delay + UI / 2 + UI * np.arange(200))
    assert cursors.sum() == pytest.approx(AMPLITUDE * h[0].real, rel=0.01)


def test_fit_refuses_a_dc_miss(monkeypatch):
    # the ladder's fit holds 0 Hz within about 0.1 %, so a tolerance of 1e-5 must trip
    monkeypatch.setattr(channel, "FIT_DC_TOL", 1e-5)
    f, h = ladder_case()
    with pytest.raises(ValueError, match="0 Hz"):
        channel.fit_channel(f, h)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_fit_refuses_a_grid_without_zero():
    f, h = ladder_case()
    with pytest.raises(ValueError, match="0 Hz"):
        channel.fit_channel(f[1:], h[1:])


def test_fit_refuses_nan():
    f = channel.uniform_grid()
    h = np.ones(f.size, dtype=complex)
    h[10] = np.nan
    with pytest.raises(ValueError):
        channel.fit_channel(f, h)


def test_fft_refuses_a_grid_without_zero():
    f = channel.uniform_grid()[1:]
    with pytest.raises(ValueError):
        channel.spectrum_to_pulse(f, np.ones(f.size), np.zeros(3))


def test_ac_table_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        ac.read_table(tmp_path / "none.txt", ["h"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency real(h) imag(h)\n 1e9 0.5 x\n")
    with pytest.raises(ValueError):
        ac.read_table(garbled, ["h"])
    short = tmp_path / "short.txt"
    short.write_text(" frequency real(h) imag(h)\n 1e9 0.5\n")
    with pytest.raises(ValueError):
        ac.read_table(short, ["h"])

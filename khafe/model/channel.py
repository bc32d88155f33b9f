# ---------------------------------------------------------------------------
# channel.py    channel transfer, vector fit and pulse response
# ---------------------------------------------------------------------------

import os
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from khafe import spice
from khafe.model import ac

ROOT = Path(__file__).resolve().parents[2]

UI            = 62.5e-12
TX_AMPLITUDE  = 0.8           # V, differential open-circuit step of one symbol
TX_RISE       = 15e-12        # 10 to 90 %
F_STEP        = 50e6          # uniform grid of the .ac and of every FFT
F_STOP        = 64e9
FIT_STOP      = 40e9
FIT_POINTS    = 200
FIT_REAL      = 2
FIT_COMPLEX   = 8
DELAY_BAND_DB = 40            # group delay taken where |H| is within this of its peak
FIT_DC_TOL    = 0.01          # fit below the first grid point against the ladder's 0 Hz
FIT_GAP       = 4             # points filled in between 0 Hz and the first grid point


# ---------------------------------------------------------------------------
# Source pulse
# ---------------------------------------------------------------------------

def source_spectrum(f, width=UI, rise=TX_RISE, amplitude=TX_AMPLITUDE):
    """Spectrum of one symbol at the source: edges centred on 0 and width, linear ramps."""
    ramp = rise / 0.8
    f = np.asarray(f, dtype=float)
    return (amplitude * width * np.sinc(f * width) * np.sinc(f * ramp)
            * np.exp(-1j * np.pi * f * width))


def spectrum_wave(f, spectrum, oversample=8):
    """Inverse FFT of a one-sided spectrum on the uniform grid k * F_STEP: step, samples."""
    f = np.asarray(f, dtype=float)
    step = f[1] - f[0]
    if f[0] != 0 or np.any(np.abs(np.diff(f) - step) > 1e-6 * step):
        raise ValueError("the spectrum needs a uniform grid from 0 Hz")
    count = 2 * (len(f) - 1) * oversample
    return 1.0 / (count * step), np.fft.irfft(spectrum, n=count) * count * step


def wave_at(step, wave, t):
    """Samples of an FFT wave at times t; it repeats, so times before 0 read its end."""
    period = step * wave.size
    grid = step * np.arange(wave.size + 1)
    return np.interp(np.mod(t, period), grid, np.append(wave, wave[0]))


def spectrum_to_pulse(f, spectrum, t, oversample=8):
    """Inverse FFT of a one-sided spectrum on the uniform grid k * F_STEP, sampled at t."""
    step, wave = spectrum_wave(f, spectrum, oversample)
    return wave_at(step, wave, t)


def uniform_grid(f_step=F_STEP, f_stop=F_STOP):
    return f_step * np.arange(int(round(f_stop / f_step)) + 1)


# ---------------------------------------------------------------------------
# Vector fit with the delay taken out
# ---------------------------------------------------------------------------

@dataclass
class ChannelFit:
    delay: float
    poles: np.ndarray          # upper half plane and real, as scikit-rf keeps them
    residues: np.ndarray
    constant: float
    proportional: float

    def response(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        total = self.constant + self.proportional * s
        for pole, residue in zip(self.poles, self.residues):
            total = total + residue / (s - pole)
            if pole.imag != 0:
                total = total + np.conj(residue) / (s - np.conj(pole))
        return total * np.exp(-s * self.delay)

    def dc(self):
        return float(self.response(np.array([0.0]))[0].real)

    def ramp_response(self, t):
        """Response to t u(t), without the delay."""
        t = np.asarray(t, dtype=float)
        on = t > 0
        tp = np.where(on, t, 0.0)
        total = self.constant * tp + self.proportional * on
        for pole, residue in zip(self.poles, self.residues):
            term = residue * (np.expm1(pole * tp) - pole * tp) / pole ** 2
            total = total + (2 * term.real if pole.imag != 0 else term.real)
        return np.where(on, total, 0.0)

    def pulse(self, t, width=UI, rise=TX_RISE, amplitude=TX_AMPLITUDE):
        """Response to one symbol (edges centred on 0 and width), delay put back."""
        ramp = rise / 0.8
        t = np.asarray(t, dtype=float) - self.delay
        slope = amplitude / ramp
        return slope * (self.ramp_response(t + ramp / 2) - self.ramp_response(t - ramp / 2)
                        - self.ramp_response(t - width + ramp / 2)
                        + self.ramp_response(t - width - ramp / 2))


def causal_delay(f, h, band_db=DELAY_BAND_DB):
    """Smallest group delay where |H| is within band_db of its peak."""
    f = np.asarray(f, dtype=float)
    phase = np.unwrap(np.angle(h))
    group = -np.gradient(phase, 2 * np.pi * f)
    band = np.abs(h) >= np.abs(h).max() * 10 ** (-band_db / 20)
    band[0] = False
    return float(group[band].min())


def fit_channel(f, h, real=FIT_REAL, complex_pairs=FIT_COMPLEX, fit_stop=FIT_STOP,
                points=FIT_POINTS):
    import skrf
    from skrf.vectorFitting import VectorFitting

    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.size != h.size or f.size < 20:
        raise ValueError("the channel needs at least 20 frequency points")
    if f[0] != 0:
        raise ValueError("the channel needs its 0 Hz transfer first")
    if not np.all(np.isfinite(h)):
        raise ValueError("the channel response holds NaN or infinity")
    delay = causal_delay(f, h)

    # 0 Hz, the gap below the grid, then log-spaced points up to fit_stop
    # Fitted from the first grid point up, the ladder lands 6 to 12 % low at
    # 0 Hz, and with a 0 Hz point alone a weakly damped pole pair settles in
    # the empty gap. Either leaves a long false tail on the pulse, so the gap
    # is filled by interpolation. scikit-rf's enforce_dc is not used because
    # it moves the constant term and spoils the pulse.
    inside = np.flatnonzero((f > 0) & (f <= fit_stop))
    pick = np.unique(np.round(np.geomspace(1, inside.size, points)).astype(int) - 1)
    chosen = np.concatenate(([0], inside[pick]))
    flat = h[chosen] * np.exp(2j * np.pi * f[chosen] * delay)
    gap = f[chosen[1]] * np.arange(1, FIT_GAP + 1) / (FIT_GAP + 1)
    fit_f = np.concatenate(([0.0], gap, f[chosen[1:]]))
    fit_h = np.concatenate(([flat[0]], flat[0] + (flat[1] - flat[0]) * gap / f[chosen[1]],
                            flat[1:]))
    network = skrf.Network(frequency=skrf.Frequency.from_f(fit_f, unit="hz"),
                           s=fit_h.reshape(-1, 1, 1))
    fitter = VectorFitting(network)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitter.vector_fit(n_poles_real=real, n_poles_cmplx=complex_pairs,
                          fit_constant=True, fit_proportional=False, enforce_dc=False)
    fit = ChannelFit(delay=delay, poles=np.asarray(fitter.poles),
                     residues=np.asarray(fitter.residues)[0],
                     constant=float(np.real(fitter.constant_coeff[0])),
                     proportional=float(np.real(fitter.proportional_coeff[0])))

    # 0 Hz and gap check
    ladder = h[0].real
    if abs(fit.dc() - ladder) > FIT_DC_TOL * abs(ladder):
        raise ValueError(f"the fit's 0 Hz transfer {fit.dc():.4f} misses the channel's "
                         f"{ladder:.4f} by more than {100 * FIT_DC_TOL:g} %")
    below = np.linspace(0, f[chosen[1]], 41)
    line = flat[0] + (flat[1] - flat[0]) * below / f[chosen[1]]
    miss = np.max(np.abs(fit.response(below) * np.exp(2j * np.pi * below * delay) - line))
    if miss > FIT_DC_TOL * abs(ladder):
        raise ValueError(f"the fit strays {miss:.4f} from the channel below "
                         f"{f[chosen[1]] / 1e6:g} MHz")
    return fit


# ---------------------------------------------------------------------------
# Fit against the FFT of the measured transfer
# ---------------------------------------------------------------------------

def pulse_error(fit, f, h, t):
    """Largest difference between the fitted pulse and the FFT pulse of h, in V."""
    reference = spectrum_to_pulse(f, source_spectrum(f) * h, t)
    return float(np.max(np.abs(fit.pulse(t) - reference))), reference


# ---------------------------------------------------------------------------
# ngspice .ac of the ladder between the lane's source and receiver
# ---------------------------------------------------------------------------

def channel_deck(header, netlist, table, vdd, draw=None):
    """Transmitter pads, ladder and the receiver loaded as in the lane, codes at zero."""
    points = int(round(F_STOP / F_STEP))
    lines = ["* khafe model: channel transfer from the source to the pads",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'circuits' / 'khafe_ffe.sp'}",
             f".include {ROOT / 'channel' / 'khafe_channel.sp'}",
             f".include {ROOT / 'channel' / 'khafe_txpad.sp'}",
             "",
             "Vdd vdd 0 {vdd}",
             "Vtxp txp 0 dc 0.35 ac 0.5",
             "Vtxn txn 0 dc 0.35 ac -0.5",
             "Xtx txp txn chp chn 0 khafe_txpad",
             "Xch chp chn inp inn 0 khafe_channel",
             *ac.receiver_lines(draw),
             *ac.code_sources(),
             ac.OP_OPTIONS,
             ".control",
             f"ac lin {points} {F_STEP:.6g} {F_STOP:.6g}",
             "let h = (v(inp) - v(inn)) / (v(txp) - v(txn))",
             *ac.write_lines(table, ["h"]),
             "echo khafe_channel_done",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_channel(header, netlist, folder, vdd, draw=None):
    """Transfer from the source to the pads on the uniform grid, 0 Hz included."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    deck = folder / "channel.sp"
    table = folder / "channel.txt"
    deck.write_text(channel_deck(header, netlist, table, vdd, draw))
    spice.run(deck, folder, timeout_s=600)
    f, columns = ac.read_table(table, ["h"])
    h = columns["h"]
    # 0 Hz from the magnitude at the lowest point. The coupling corner lies far
    # below the grid step, and the phase there is the channel's delay (about
    # 8 degrees), so the real part alone would read 1 % low.
    return np.concatenate(([0.0], f)), np.concatenate(([abs(h[0])], h))

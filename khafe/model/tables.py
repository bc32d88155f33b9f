# ---------------------------------------------------------------------------
# tables.py    block tables for the link model from ngspice
# ---------------------------------------------------------------------------

import argparse
import json
import os
import re
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from khafe import mismatch, phasedeck, progress, spice
from khafe.model import ac, channel

ROOT = Path(__file__).resolve().parents[2]

UI              = channel.UI
TAP_F_START     = 0.4e9       # .ac grid of the FFE tables
TAP_F_STOP      = 40e9
TAP_F_POINTS    = 100
REFERENCE_DELAY = 8           # delay code of the array and summing-load runs
# The FFE's noise reaches the slicer through its taps, so the link takes it at
# the logic's preset codes; a margin at trained codes takes it at those codes.
NOISE_TAPS      = (0, 16, -8, 0, 0)
TRAN_CODES      = (0, 16, 31)
TRAN_START      = 3 * UI      # symbol's first edge
TRAN_LENGTH     = 1.4e-9      # after the first edge
TRAN_STEP       = 2e-12
NOISE_START     = 10e6
NOISE_STOP      = 100e9
PHASE_PATHS     = ("data_even", "data_odd", "monitor")
PHASE_CODES     = 64
PHASE_SEL1      = tuple(sorted(phasedeck.SELECT_CODES))
PHASE_LIMIT_PS  = 2000
SKEW_PATHS      = ("skew_even", "skew_odd")
SKEW_CODES      = (0, 16, 32, 48, 63)   # the least set of trim codes the deck must give
SKEW_NOMINAL    = 32
SKEW_PHASE_CODE = 32                    # data phase code of the skew lines
# The skew lines at the nominal code repeat the data_even and data_odd lines at phase code
# 32 and select 0; a larger gap means paths mixed up or a second measure.
SKEW_MATCH_PS   = 2.0
REFERENCE       = "reference"
# The DAC tables hold the slicer's integrating nodes 0.25 V below vdd. There
# the operating-point trim reach at tt (66 mV) meets the transient bisection of
# the DAC bench (67 mV). The threshold reach does not: 33.4 mV against 43.8 mV.
PIN_DROP        = 0.25
# Noise is taken in a window of half a UI, a rough figure for the time the
# slicer integrates before it regenerates.
INTEGRATION     = UI / 2


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

@dataclass
class Tables:
    corner: str
    vdd: float
    f: np.ndarray                    # uniform grid from 0 Hz
    channel: np.ndarray              # fitted source-to-pads transfer on f
    delay_codes: np.ndarray          # codes of the line table
    line: np.ndarray                 # [code, tap, f] pads to tap node
    transadmittance: np.ndarray      # [tap, f] array at full code, tap node to summing current
    load_off: np.ndarray             # [f] summing-node admittance, every array at code 0
    load_on: np.ndarray              # [tap, f] the same with one array at full code
    compression: np.ndarray          # [tap, code] large-signal scale of each tap node pulse
    phase: dict                      # path -> [sel, code] sampling instant from the clock pins, s
    trim_mv: np.ndarray              # [64] trip point against trim code
    threshold_mv: np.ndarray         # [64] trip point against threshold code
    noise_ffe_mv: float              # rms at the slicer input, in its integration window
    noise_slicer_mv: float           # rms input-referred, slicer and its DACs
    offsets_mv: dict = field(default_factory=lambda: {"even": 0.0, "odd": 0.0, "mon": 0.0,
                                                      "ffe": 0.0})
    figures: dict = field(default_factory=dict)
    # [phase, code] shift of the data skew trim against code 32, s. Row 0 is the phase
    # that clocks the even slicer at select 0, row 1 the odd slicer's.
    skew: np.ndarray = None

    @property
    def noise_mv(self):
        return float(np.hypot(self.noise_ffe_mv, self.noise_slicer_mv))

    def save(self, path):
        arrays = {name: getattr(self, name) for name in
                  ("f", "channel", "delay_codes", "line", "transadmittance", "load_off",
                   "load_on", "compression", "trim_mv", "threshold_mv")}
        for path_name, table in (self.phase or {}).items():
            arrays[f"phase_{path_name}"] = table
        if self.skew is not None:
            arrays["skew"] = self.skew
        scalars = {"corner": self.corner, "vdd": float(self.vdd),
                   "noise_ffe_mv": float(self.noise_ffe_mv),
                   "noise_slicer_mv": float(self.noise_slicer_mv)}
        offsets = {name: float(value) for name, value in self.offsets_mv.items()}
        np.savez(path, **arrays, scalars=np.array([json.dumps(scalars)]),
                 offsets=np.array([json.dumps(offsets)]))

    @classmethod
    def load(cls, path):
        data = np.load(path)
        scalars = json.loads(str(data["scalars"][0]))
        phase = {name: data[f"phase_{name}"] for name in PHASE_PATHS
                 if f"phase_{name}" in data} or None
        skew = data["skew"] if "skew" in data else None
        if phase is not None and skew is None and scalars["corner"] != REFERENCE:
            raise ValueError(f"{path}: phase tables of corner {scalars['corner']} without the "
                             "skew trim's table")
        return cls(f=data["f"], channel=data["channel"], delay_codes=data["delay_codes"],
                   line=data["line"], transadmittance=data["transadmittance"],
                   load_off=data["load_off"], load_on=data["load_on"],
                   compression=data["compression"], trim_mv=data["trim_mv"],
                   threshold_mv=data["threshold_mv"], phase=phase, skew=skew,
                   offsets_mv=json.loads(str(data["offsets"][0])), **scalars)

    def tap_transfers(self, dly):
        """Source to each array's summing current at full code, per delay code, cached."""
        cache = self.__dict__.setdefault("_tap_transfers", {})
        if dly not in cache:
            index = int(np.searchsorted(self.delay_codes, dly))
            if index >= len(self.delay_codes) or self.delay_codes[index] != dly:
                raise ValueError(f"delay code {dly} is not in the tables")
            cache[dly] = (self.channel * self.compression[:, dly, None] * self.transadmittance
                          * self.line[index])
        return cache[dly]

    def summing_transfer(self, dly, taps):
        """Source-to-summing-node transfer per unit symbol weight, for signed tap codes."""
        weights = np.asarray(taps, dtype=float)[:, None] / ac.TAP_FULL
        load = self.load_off + np.sum(np.abs(weights) * (self.load_on - self.load_off), axis=0)
        return np.sum(weights * self.tap_transfers(dly), axis=0) / load

    def pulse_wave(self, dly, taps, oversample=8):
        """Slicer-input response to one symbol on the FFT's own time grid: step, samples."""
        if "_source" not in self.__dict__:
            self._source = channel.source_spectrum(self.f)
        spectrum = self._source * self.summing_transfer(dly, taps)
        return channel.spectrum_wave(self.f, spectrum, oversample)

    def pulse(self, dly, taps, t):
        """Slicer-input response to one symbol at the operating amplitude, at times t."""
        step, wave = self.pulse_wave(dly, taps)
        return channel.wave_at(step, wave, t)

    def tap_gain(self, tap, dly=REFERENCE_DELAY):
        """Low-frequency gain from the pads to the slicer input, one tap at full code."""
        index = int(np.searchsorted(self.delay_codes, dly))
        return float(np.abs(self.transadmittance[tap, 1] * self.line[index, tap, 1]
                            / self.load_on[tap, 1]))

    def instant(self, path, code, sel, skew=SKEW_NOMINAL):
        """Sampling instant from the clock pins, select and data skew trim included.

        The select swaps the two phases of the data line, so at select 1 the even
        slicer takes the odd one's shift. The monitor's trim is tied to code 32.
        """
        if not 0 <= code < PHASE_CODES or sel not in (0, 1) or not 0 <= skew < PHASE_CODES:
            raise ValueError(f"bad phase code {code}, select {sel}, skew code {skew}")
        base = float(self.phase[path][sel, code])
        if path == "monitor":
            return base
        if self.skew is None:
            if self.corner != REFERENCE:
                raise ValueError(f"tables of corner {self.corner} hold no skew table")
            return base
        return base + float(self.skew[int(path == "data_odd") ^ sel, skew])


def reference_tables(channel_transfer=None, tap_delay=UI, phase_start=0.0, phase_step=1e-12,
                     noise_mv=0.0, corner=REFERENCE, odd_skew=0.0, skew_step=0.0):
    """Tables of an ideal FFE (tap k delayed k tap_delay, unit gain) behind a channel.

    channel_transfer(f) defaults to a lossless one. The phase tables rise
    linearly from phase_start, the odd path one UI plus odd_skew after the even
    at select 0; select 1 swaps the two phases, so there the odd path follows
    the even by one UI less odd_skew. Each skew trim code above 32 delays the
    even slicer's phase at select 0 by skew_step and leaves the other. The DACs
    are linear at 2 mV a code.
    """
    f = channel.uniform_grid()
    transfer = np.ones(f.size, dtype=complex) if channel_transfer is None \
        else np.asarray(channel_transfer(f), dtype=complex)
    delay_codes = np.arange(32)
    taps = np.arange(ac.TAPS)
    line = np.exp(-2j * np.pi * f[None, None, :] * taps[None, :, None] * tap_delay)
    line = np.repeat(line, 32, axis=0)
    codes = np.arange(PHASE_CODES)
    even = phase_start + phase_step * codes
    phase = {"data_even": np.vstack([even, even + UI + odd_skew]),
             "data_odd": np.vstack([even + UI + odd_skew, even + 2 * UI]),
             "monitor": np.vstack([even, even + UI])}
    skew = np.vstack([skew_step * (codes - SKEW_NOMINAL), np.zeros(PHASE_CODES)])
    dac = 2.0 * (np.arange(64) - 32)
    return Tables(corner=corner, vdd=0.7, f=f, channel=transfer, delay_codes=delay_codes,
                  line=line, transadmittance=np.ones((ac.TAPS, f.size), dtype=complex),
                  load_off=np.ones(f.size, dtype=complex),
                  load_on=np.ones((ac.TAPS, f.size), dtype=complex),
                  compression=np.ones((ac.TAPS, 32)), phase=phase, trim_mv=dac,
                  threshold_mv=dac.copy(), noise_ffe_mv=noise_mv, noise_slicer_mv=0.0,
                  skew=skew)


# ---------------------------------------------------------------------------
# Grids
# ---------------------------------------------------------------------------

def tap_grid():
    return np.linspace(TAP_F_START, TAP_F_STOP, TAP_F_POINTS)


def to_uniform(f_coarse, h, f):
    """Complex transfer from the .ac grid onto the uniform grid.

    Magnitude and unwrapped phase are interpolated. Below the first point the
    phase runs linearly to the nearest multiple of pi at 0 Hz, so a tap keeps its
    sign; above the last point the magnitude holds and the phase runs on.
    """
    phase = np.unwrap(np.angle(h))
    slope = (phase[1] - phase[0]) / (f_coarse[1] - f_coarse[0])
    at_zero = np.pi * np.round((phase[0] - slope * f_coarse[0]) / np.pi)
    grid_f = np.concatenate(([0.0], f_coarse))
    grid_phase = np.concatenate(([at_zero], phase))
    grid_mag = np.concatenate(([np.abs(h[0])], np.abs(h)))
    tail = (phase[-1] - phase[-2]) / (f_coarse[-1] - f_coarse[-2])
    out_phase = np.interp(f, grid_f, grid_phase)
    above = f > f_coarse[-1]
    out_phase[above] = phase[-1] + tail * (f[above] - f_coarse[-1])
    return np.interp(f, grid_f, grid_mag) * np.exp(1j * out_phase)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def includes(header, netlist, extra=()):
    return [f".include {header}", f".include {netlist}",
            *[f".include {ROOT / name}" for name in extra]]


def fifty_ohm_drive():
    return ["Vin in 0 dc 0 ac 1",
            "Rsp in inx 50",
            "Rsn 0 iny 50",
            "Cacp inx inp 10n",
            "Cacn iny inn 10n"]


def tap_node(tap):
    return f"(v(xffe.tap{tap}p) - v(xffe.tap{tap}n))"


def ffe_deck(header, netlist, folder, vdd, delay_codes, draw=None):
    """Line transfers at every delay code, then each array and the summing load."""
    sweep = f"ac lin {TAP_F_POINTS} {TAP_F_START:.6g} {TAP_F_STOP:.6g}"
    lines = ["* khafe model: FFE tap transfers against delay code",
             *includes(header, netlist, ["circuits/khafe_ffe.sp"]), "",
             "Vdd vdd 0 {vdd}",
             *fifty_ohm_drive(),
             "Iinj sn sp dc 0 ac 0",
             *ac.receiver_lines(draw),
             *ac.code_sources(),
             ac.OP_OPTIONS,
             ".control"]

    # line against delay code, every array at full code
    for dly in delay_codes:
        names = [f"t{tap}" for tap in range(ac.TAPS)]
        lines += ac.code_alters(dly, [ac.TAP_FULL] * ac.TAPS, vdd)
        lines += [sweep]
        lines += [f"let t{tap} = {tap_node(tap)} / (v(inp) - v(inn))" for tap in range(ac.TAPS)]
        lines += ac.write_lines(folder / f"line_{dly:02d}.txt", names)
        lines += ["destroy all"]

    # each array alone, then its load on the summing node
    for tap in [*range(ac.TAPS), None]:
        taps = [ac.TAP_FULL if index == tap else 0 for index in range(ac.TAPS)]
        lines += ac.code_alters(REFERENCE_DELAY, taps, vdd)
        name = "off" if tap is None else str(tap)
        if tap is not None:
            lines += [sweep,
                      f"let a = (v(sp) - v(sn)) / {tap_node(tap)}",
                      *ac.write_lines(folder / f"array_{name}.txt", ["a"]),
                      "destroy all"]
        lines += ["alter vin acmag = 0", "alter iinj acmag = 1", sweep,
                  "let z = v(sp) - v(sn)",
                  *ac.write_lines(folder / f"load_{name}.txt", ["z"]),
                  "destroy all",
                  "alter vin acmag = 1", "alter iinj acmag = 0"]
    lines += ["echo khafe_ffe_tables_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def symbol_pwl(sign):
    ramp = channel.TX_RISE / 0.8
    level = 0.35 + sign * channel.TX_AMPLITUDE / 2
    points = [(0.0, 0.35), (TRAN_START - ramp / 2, 0.35), (TRAN_START + ramp / 2, level),
              (TRAN_START + UI - ramp / 2, level), (TRAN_START + UI + ramp / 2, 0.35),
              (TRAN_START + TRAN_LENGTH, 0.35)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


TRAN_VECTORS = ["v(sp)", "v(sn)"] + [f"v(xffe.tap{tap}{side})" for tap in range(ac.TAPS)
                                       for side in "pn"]


def pulse_deck(header, netlist, vdd, dly, data_file, taps=(ac.TAP_FULL,) * ac.TAPS,
               draw=None):
    """One symbol through pads and channel, every tap at full code unless given."""
    lines = ["* khafe model: tap node pulses at the operating amplitude",
             *includes(header, netlist, ["circuits/khafe_ffe.sp", "channel/khafe_channel.sp",
                                         "channel/khafe_txpad.sp"]), "",
             "Vdd vdd 0 {vdd}",
             f"Vtxp txp 0 PWL({symbol_pwl(+1)})",
             f"Vtxn txn 0 PWL({symbol_pwl(-1)})",
             "Xtx txp txn chp chn 0 khafe_txpad",
             "Xch chp chn inp inn 0 khafe_channel",
             *ac.receiver_lines(draw),
             *ac.code_sources(),
             ac.OP_OPTIONS,
             ".options klu",
             ".control",
             *ac.code_alters(dly, list(taps), vdd),
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"save {' '.join(TRAN_VECTORS)}",
             f"tran 0.5p {TRAN_START + TRAN_LENGTH:.6g} 0 {TRAN_STEP:.3g}",
             f"wrdata {data_file} {' '.join(TRAN_VECTORS)}",
             "echo khafe_pulse_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_lines(prefix, code, vdd):
    return [f"alter v{prefix}{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(6)]


def slicer_deck(header, netlist, vdd):
    """Operating points of a slicer in evaluation with its trim and threshold DACs.

    tp and tn are held PIN_DROP below vdd, so the currents that the pair and
    the DACs draw from them are read at one instant of the integration.
    """
    pin = vdd - PIN_DROP
    lines = ["* khafe model: slicer gain, DAC currents and noise",
             *includes(header, netlist), "",
             "Vdd vdd 0 {vdd}",
             "Vclk clk 0 {vdd}",
             "* input common mode from a self-biased inverter, as the summing node",
             "Ncmp vcm vcm vdd vdd pmos_lvt nfin=4 l=20n",
             "Ncmn vcm vcm 0 0 nmos_lvt nfin=4 l=20n",
             "Vin in 0 dc 0 ac 1",
             "Ep sp vcm in 0 0.5",
             "En sn vcm in 0 -0.5",
             "Xs sp sn clk tp tn q qb vdd 0 khafe_slicer",
             "Xtrim clk t0 t1 t2 t3 t4 t5 tp tn vdd 0 khafe_dac",
             "Xvth clk h0 h1 h2 h3 h4 h5 tp tn vdd 0 khafe_vth",
             f"Vtp tp 0 {pin:.6g}",
             f"Vtn tn 0 {pin:.6g}",
             "* the pins' currents as voltages for .noise",
             "Hp hp 0 Vtp 1",
             "Hn hn 0 Vtn 1",
             *[f"Vt{bit} t{bit} 0 0" for bit in range(6)],
             *[f"Vh{bit} h{bit} 0 0" for bit in range(6)],
             ac.OP_OPTIONS,
             ".control"]

    def operating_point(label):
        return ["op", "let pin_p = i(vtp)", "let pin_n = i(vtn)",
                f"echo khafe_slicer_op {label} $&pin_p $&pin_n", "destroy all"]

    # zero of both DACs and the pair's gain
    lines += dac_lines("t", 32, vdd) + dac_lines("h", 32, vdd)
    lines += operating_point("zero")
    lines += ["alter vin dc = 0.002"] + operating_point("gain") + ["alter vin dc = 0"]

    # one bit at a time; the mirrors share a decoupled bias, so bit currents add
    for prefix, name in (("t", "trim"), ("h", "threshold")):
        for bit in range(5):
            lines += dac_lines(prefix, 32 + (1 << bit), vdd)
            lines += operating_point(f"{name}_up_{bit}")
            lines += dac_lines(prefix, 31 - (1 << bit), vdd)
            lines += operating_point(f"{name}_down_{bit}")
        lines += dac_lines(prefix, 32, vdd)

    # input-referred noise density, white over the band that matters
    lines += ["noise v(hp, hn) vin lin 3 0.5g 2g",
              "setplot previous",
              "let density = inoise_spectrum[1]",
              "echo khafe_slicer_noise $&density",
              "echo khafe_slicer_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist, vdd, data_file, dly=REFERENCE_DELAY,
               taps=(ac.TAP_FULL,) * ac.TAPS, draw=None):
    """Output noise of the FFE at the summing node, pads driven from 50 ohm per side."""
    lines = ["* khafe model: FFE noise at the summing node",
             *includes(header, netlist, ["circuits/khafe_ffe.sp"]), "",
             "Vdd vdd 0 {vdd}",
             *fifty_ohm_drive(),
             *ac.receiver_lines(draw),
             *ac.code_sources(),
             ac.OP_OPTIONS,
             "* no KLU: it breaks .noise",
             ".control",
             *ac.code_alters(dly, list(taps), vdd),
             f"noise v(sp, sn) vin dec 20 {NOISE_START:.6g} {NOISE_STOP:.6g}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "* the spectrum is the plot before the integrated totals",
             "setplot previous",
             f"wrdata {data_file} onoise_spectrum",
             "echo khafe_noise_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Phase tables from the phase bench
# ---------------------------------------------------------------------------

PHASE_LINE = re.compile(r"^\s*khafe_phase_table\b(.*)$")
NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PHASE_ROW  = re.compile(rf"^\s+(\w+)\s+(\d+)\s+(\d+)\s+({NUMBER})\s*$")


def parse_phase_table(text, codes=None):
    """Sampling instants in s, {path: array [sel, code]}, from the bench's echo lines.

    Every path needs the given select-0 codes (all 64 by default) and codes 0, 32
    and 63 at select 1. Select-0 codes between those given are interpolated.
    Select 1 at the other codes follows from select 0 plus one UI, corrected by
    the error measured at the three codes.
    """
    codes = list(range(PHASE_CODES)) if codes is None else sorted(codes)
    if codes[0] != 0 or codes[-1] != PHASE_CODES - 1:
        raise ValueError("the select-0 codes must run from 0 to 63")
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = PHASE_LINE.match(line)
        if not match:
            continue
        row = PHASE_ROW.match(match.group(1))
        if not row:
            raise ValueError(f"line {number}: unreadable phase table line {line.strip()!r}")
        path, sel, code, instant = row.group(1), int(row.group(2)), int(row.group(3)), \
            float(row.group(4))
        if path in SKEW_PATHS:
            continue
        if path not in PHASE_PATHS or sel not in (0, 1) or not 0 <= code < PHASE_CODES:
            raise ValueError(f"line {number}: unknown path, select or code in {line.strip()!r}")
        # a failed measure in the bench leaves a wild number, never a clock-path delay
        if not 0 < instant < PHASE_LIMIT_PS:
            raise ValueError(f"line {number}: instant {instant} ps is outside 0 to "
                             f"{PHASE_LIMIT_PS} ps")
        if (path, sel, code) in found:
            raise ValueError(f"line {number}: {path} select {sel} code {code} given twice")
        found[(path, sel, code)] = instant * 1e-12

    tables = {}
    for path in PHASE_PATHS:
        needed = [(path, 0, code) for code in codes]
        needed += [(path, 1, code) for code in PHASE_SEL1]
        missing = [key for key in needed if key not in found]
        if missing:
            raise ValueError(f"phase table misses {len(missing)} lines, first "
                             f"{missing[0][0]} select {missing[0][1]} code {missing[0][2]}")
        base = np.interp(np.arange(PHASE_CODES), codes,
                         [found[(path, 0, code)] for code in codes])
        error = [found[(path, 1, code)] - base[code] - UI for code in PHASE_SEL1]
        shifted = base + UI + np.interp(np.arange(PHASE_CODES), PHASE_SEL1, error)
        for code in PHASE_SEL1:
            shifted[code] = found[(path, 1, code)]
        tables[path] = np.vstack([base, shifted])
    return tables


def parse_skew_table(text, phase=None):
    """Shift of the data skew trim in s, array [phase, code], from the bench's echo lines.

    Each of skew_even and skew_odd needs at least SKEW_CODES at select 0; the shift
    T(code) - T(32) is interpolated linearly over the 64 codes. Given the phase
    tables, the lines at code 32 must repeat data_even and data_odd at
    SKEW_PHASE_CODE within SKEW_MATCH_PS.
    """
    found = {path: {} for path in SKEW_PATHS}
    for number, line in enumerate(text.splitlines(), start=1):
        match = PHASE_LINE.match(line)
        if not match:
            continue
        words = match.group(1).split()
        if not words or words[0] not in SKEW_PATHS:
            continue
        row = PHASE_ROW.match(match.group(1))
        if not row:
            raise ValueError(f"line {number}: unreadable skew line {line.strip()!r}")
        path, sel, code, instant = row.group(1), int(row.group(2)), int(row.group(3)), \
            float(row.group(4))
        if sel != 0 or not 0 <= code < PHASE_CODES:
            raise ValueError(f"line {number}: skew lines take select 0 and codes 0 to 63, "
                             f"not {line.strip()!r}")
        if not 0 < instant < PHASE_LIMIT_PS:
            raise ValueError(f"line {number}: instant {instant} ps is outside 0 to "
                             f"{PHASE_LIMIT_PS} ps")
        if code in found[path]:
            raise ValueError(f"line {number}: {path} code {code} given twice")
        found[path][code] = instant * 1e-12

    rows = []
    for path in SKEW_PATHS:
        missing = [code for code in SKEW_CODES if code not in found[path]]
        if missing:
            raise ValueError(f"skew table misses {len(missing)} lines, first {path} code "
                             f"{missing[0]}")
        codes = sorted(found[path])
        instants = np.array([found[path][code] for code in codes])
        rows.append(np.interp(np.arange(PHASE_CODES), codes,
                              instants - found[path][SKEW_NOMINAL]))
        if phase is not None:
            listed = phase["data_even" if path == "skew_even" else "data_odd"]
            gap = abs(found[path][SKEW_NOMINAL] - listed[0, SKEW_PHASE_CODE])
            if gap > SKEW_MATCH_PS * 1e-12:
                raise ValueError(f"{path} at code {SKEW_NOMINAL} lies {gap * 1e12:.2f} ps from "
                                 f"its phase table line, more than {SKEW_MATCH_PS} ps")
    return np.vstack(rows)


def phase_body(deck_text, header, netlist, draw=None):
    """The phase bench with the corner's header and netlist in place of its own.

    With a draw (mismatch.Draw of PHASE_DRAW) every instance is the lane's
    mismatched copy.
    """
    lines = deck_text.splitlines()
    if not lines:
        raise ValueError("empty phase deck")
    body = []
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include" and (words[1].endswith(".pm") or "/circuits/" in words[1]):
            continue
        if keyword == ".temp":
            continue
        if keyword == ".param" and all(name.split("=")[0] in ("vdd", "rscale", "cscale",
                                                              "ffe_wire")
                                       for name in words[1:]):
            continue
        body.append(line)
    head = [lines[0], f".include {header}", f".include {netlist}"]
    if draw is not None:
        head.append(f".include {draw.path}")
        body = mismatch.renamed_instances(body, draw.cells)
    return "\n".join([*head, *body]) + "\n"


def phase_tables(header, netlist, folder, draw=None):
    """Phase tables at every eighth code and the skew table, from the lane-loaded deck."""
    folder = Path(folder)
    run = folder / "phase_table.sp"
    run.write_text(phase_body(phasedeck.deck_text(table_only=True), header, netlist, draw))
    log = spice.run(run, folder, timeout_s=3600)
    text = Path(log).read_text(errors="replace")
    phase = parse_phase_table(text, phasedeck.TABLE_CODES)
    return phase, parse_skew_table(text, phase)


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def printed(log, tag, count):
    rows = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != 2 + count:
                raise ValueError(f"{log}: unreadable line {line.strip()!r}")
            rows[words[1]] = [float(word) for word in words[2:]]
    return rows


def slicer_tables(log):
    """Trip point of the trim and threshold DACs in mV per code, and the noise density."""
    rows = printed(log, "khafe_slicer_op", 2)
    expected = ["zero", "gain"] + [f"{name}_{way}_{bit}" for name in ("trim", "threshold")
                                   for way in ("up", "down") for bit in range(5)]
    missing = [label for label in expected if label not in rows]
    if missing:
        raise ValueError(f"{log}: {len(missing)} slicer operating points missing, first {missing[0]}")

    def difference(label):
        tp, tn = rows[label]
        return tp - tn

    # The pins' currents are negative when the slicer sinks them. Current into tp
    # lowers what the pair draws from the pin and moves the trip point up.
    zero = difference("zero")
    gain = (difference("gain") - zero) / 2.0       # A per mV of input
    if not gain < 0:
        raise ValueError(f"{log}: the input pair shows no gain")
    tables = {}
    for name in ("trim", "threshold"):
        up = np.array([difference(f"{name}_up_{bit}") - zero for bit in range(5)]) / -gain
        down = np.array([difference(f"{name}_down_{bit}") - zero for bit in range(5)]) / -gain
        codes = np.arange(64)
        values = np.zeros(64)
        for code in codes:
            if code >= 32:
                values[code] = sum(up[bit] for bit in range(5) if (code >> bit) & 1)
            else:
                values[code] = sum(down[bit] for bit in range(5) if not (code >> bit) & 1)
        tables[name] = values
    density = None
    for line in Path(log).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "khafe_slicer_noise":
            density = float(words[1])
    if density is None or not density > 0:
        raise ValueError(f"{log}: no slicer noise density")
    return tables["trim"], tables["threshold"], density


def noise_rms(data_file):
    table = spice.read_wrdata(data_file, ["onoise_spectrum"])
    f = table["frequency"]
    density = table["onoise_spectrum"]
    window = np.sinc(f * INTEGRATION) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * window, f)))


def ffe_noise_mv(header, netlist, folder, vdd, dly, taps, seed=None):
    """FFE noise at the slicer input, rms in mV, at one delay code and signed tap codes."""
    folder = Path(folder)
    spice.write_spiceinit(folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    draw = None if seed is None else lane_draw(netlist, folder, seed, ac.RECEIVER_DRAW,
                                               "receiver")
    deck = folder / "noise.sp"
    deck.write_text(noise_deck(header, netlist, vdd, folder / "noise.txt", dly, taps, draw))
    spice.run(deck, folder, timeout_s=1800)
    return 1e3 * noise_rms(folder / "noise.txt")


# ---------------------------------------------------------------------------
# The lane's mismatch draw
# ---------------------------------------------------------------------------

# Lane instance behind each instance of the phase-table deck. The clock receiver stays
# nominal: under the draw at ff the table's transient stopped on a time step too small at
# its input pin, and in a run with gear integration the draw on it moved the even-to-odd
# spacing by 0.3 ps.
PHASE_DRAW = {name.lower(): (cell, f"xrx.{name.lower()}") for name, cell in (
    ("Xpdata",  "khafe_phase"),
    ("Xpmon",   "khafe_phase"),
    ("Xrsync",  "khafe_rstsync"),
    ("Xdiv4",   "khafe_div2"),
    ("Xdiv2",   "khafe_div2"),
    ("Xmdiv4",  "khafe_div2"),
    ("Xmdiv2",  "khafe_div2"),
    ("Xdiv4x",  "khafe_div2"),
    ("Xmdiv4x", "khafe_div2"),
    ("Xseven",  "khafe_slicer"),
    ("Xsodd",   "khafe_slicer"),
    ("Xsmon",   "khafe_slicer"),
    ("Xteven",  "khafe_dac"),
    ("Xtodd",   "khafe_dac"),
    ("Xtmon",   "khafe_dac"),
    ("Xvth",    "khafe_vth"),
    ("Xsmonx",  "khafe_slicer"))}


def lane_draw(netlist, folder, seed, instances, name):
    """Copies of a deck's instances under the lane's draw, in folder/<name>_mismatch.sp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    subckts = mismatch.read_subckts([netlist, ROOT / "circuits" / "khafe_ffe.sp"])
    return mismatch.write_draw(subckts, instances, seed, folder / f"{name}_mismatch.sp")


# ---------------------------------------------------------------------------
# Offsets under the lane's mismatch draw
# ---------------------------------------------------------------------------

# finer than the bench's own bisection, because the logic trains against these
OFFSET_STEPS = 10
OFFSET_LINE = re.compile(rf"^\s*khafe_ffe_offset\s+({NUMBER})\s*$")


def ffe_offset_deck(header, netlist, vdd, receiver, dly, taps):
    """Operating point of the mismatched termination and FFE, pads open at DC."""
    path, names = receiver
    lines = ["* khafe model: FFE output offset under the lane's mismatch draw",
             *includes(header, netlist, ["circuits/khafe_ffe.sp"]), f".include {path}", "",
             "Vdd vdd 0 {vdd}",
             *fifty_ohm_drive()]
    for line in ac.receiver_lines():
        words = line.split()
        if words and words[0] == "Xterm":
            line = line.replace(" khafe_term", f" {names['term']}")
        elif words and words[-1] == "khafe_ffe":
            line = line.replace(" khafe_ffe", f" {names['ffe']}")
        lines.append(line)
    lines += [*ac.code_sources(), ac.OP_OPTIONS,
              ".control", *ac.code_alters(dly, list(taps), vdd), "op",
              "let offset = 1000*(v(sp) - v(sn))",
              'echo "khafe_ffe_offset $&offset"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ffe_offset_mv(header, netlist, folder, vdd, seed, dly=REFERENCE_DELAY, taps=NOISE_TAPS):
    """Differential offset at the summing node, in mV, of the lane's termination and FFE."""
    folder = Path(folder)
    spice.write_spiceinit(folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    subckts = mismatch.read_subckts([netlist, ROOT / "circuits" / "khafe_ffe.sp"])
    term = mismatch.mismatched(subckts, "khafe_term", "xrx.xterm", seed, "lane")
    ffe = mismatch.mismatched(subckts, "khafe_ffe", "xrx.xffe", seed, "lane")
    path = folder / "ffe_mismatch.sp"
    path.write_text(term.text + "\n" + ffe.text)
    deck = folder / "ffe_offset.sp"
    deck.write_text(ffe_offset_deck(header, netlist, vdd,
                                    (path, {"term": term.name, "ffe": ffe.name}), dly, taps))
    log = spice.run(deck, folder, timeout_s=1800)
    values = [OFFSET_LINE.match(line) for line in log.read_text(errors="replace").splitlines()]
    values = [float(match.group(1)) for match in values if match]
    if len(values) != 1:
        raise ValueError(f"{log}: {len(values)} FFE offset lines, one expected")
    return values[0]


def lane_offsets(header, netlist, folder, vdd, seed):
    """Offsets of the lane's own instances under its draw, as the link takes them (mV).

    A slicer's offset is the negated trip point of the slicer bench at trim code 32
    (the monitor's with its threshold DAC at code 32 too), because the link decides
    a one above the trim level less the offset. The FFE's is its output offset at
    the preset taps, which adds to the signal.
    """
    folder = Path(folder)
    units = [mismatch.Unit(seed, name) for name in ("even", "odd", "mon")]
    # KLU found no operating point for these three units at tt with the 24-fin summing
    # load, where the default solver does, and at three units it costs no more.
    results = mismatch.run_units(header, netlist, folder / "slicers", vdd, units,
                                 untrimmed_steps=OFFSET_STEPS, solver="sparse", search=False)
    offsets = {}
    for result in results:
        if mismatch.bracket_edge(result.untrimmed_mv, mismatch.UNTRIMMED_MV, OFFSET_STEPS):
            raise ValueError(f"{result.unit.slicer} slicer: trip point beyond "
                             f"{mismatch.UNTRIMMED_MV} mV")
        offsets[result.unit.slicer] = -result.untrimmed_mv
    offsets["ffe"] = ffe_offset_mv(header, netlist, folder / "ffe", vdd, seed)
    return offsets, results


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

def spice_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def compression_factors(f, source_channel, line, delay_codes, pulses):
    """Least-squares scale of each transient tap node pulse on its linear prediction."""
    factors = np.ones((ac.TAPS, 32))
    measured = {}
    for dly, (t, nodes) in pulses.items():
        index = list(delay_codes).index(dly)
        for tap in range(ac.TAPS):
            linear = channel.spectrum_to_pulse(f, source_channel * line[index, tap], t)
            wave = nodes[tap]
            measured.setdefault(tap, []).append((dly, float(np.dot(wave, linear)
                                                            / np.dot(linear, linear))))
    for tap, points in measured.items():
        codes, values = zip(*sorted(points))
        factors[tap] = np.interp(np.arange(32), codes, values)
    return factors


def read_pulse(data_file):
    table = spice.read_wrdata(data_file, TRAN_VECTORS)
    t = table["time"] - TRAN_START
    base = t < -0.5 * UI
    if not np.any(base):
        raise ValueError(f"{data_file}: no samples before the symbol")

    def diff(positive, negative):
        wave = table[positive] - table[negative]
        return wave - wave[base].mean()

    nodes = [diff(f"v(xffe.tap{tap}p)", f"v(xffe.tap{tap}n)") for tap in range(ac.TAPS)]
    return t, nodes, diff("v(sp)", "v(sn)")


def build(header, netlist, folder, corner, vdd, delay_codes=range(32), tran_codes=TRAN_CODES,
          phase=True, seed=None):
    """Every table at one corner; prints what each took.

    With a seed, every deck but the slicer's takes the lane's instances under
    that mismatch draw.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    delay_codes = np.array(sorted(delay_codes))
    if REFERENCE_DELAY not in delay_codes or any(code not in delay_codes for code in tran_codes):
        raise ValueError("the delay codes must hold the reference and transient codes")
    figures = {}
    receiver = phase_draw = None
    if seed is not None:
        receiver = lane_draw(netlist, folder / "draw", seed, ac.RECEIVER_DRAW, "receiver")
        phase_draw = lane_draw(netlist, folder / "draw", seed, PHASE_DRAW, "phase")

    def timed(name, work):
        start = time.process_time()
        before = spice_cpu()
        result = work()
        figures[f"cpu_s_{name}"] = time.process_time() - start + spice_cpu() - before
        return result

    def run_deck(name, text):
        run = folder / name
        spice.write_spiceinit(run, pdk)
        deck = run / f"{name}.sp"
        deck.write_text(text(run))
        return spice.run(deck, run, timeout_s=1800)

    # ngspice jobs
    def channel_job():
        return channel.run_channel(header, netlist, folder / "channel", vdd, receiver)

    def ffe_job():
        run_deck("ffe", lambda run: ffe_deck(header, netlist, run, vdd, delay_codes, receiver))
        return folder / "ffe"

    def pulse_job(dly):
        run_deck(f"pulse{dly:02d}", lambda run: pulse_deck(header, netlist, vdd, dly,
                                                           run / "pulse.txt", draw=receiver))
        return read_pulse(folder / f"pulse{dly:02d}" / "pulse.txt")

    def slicer_job():
        return slicer_tables(run_deck("slicer", lambda run: slicer_deck(header, netlist, vdd)))

    def noise_job():
        run_deck("noise", lambda run: noise_deck(header, netlist, vdd, run / "noise.txt",
                                                 REFERENCE_DELAY, NOISE_TAPS, receiver))
        return noise_rms(folder / "noise" / "noise.txt")

    def phase_job():
        run = folder / "phase"
        spice.write_spiceinit(run, pdk)
        return phase_tables(header, netlist, run, phase_draw)

    # one ngspice run at a time, so each table's CPU time is its own
    results = {}
    jobs = [("channel", channel_job), ("ffe", ffe_job), ("slicer", slicer_job),
            ("noise", noise_job)]
    jobs += [(f"pulse{dly:02d}", lambda dly=dly: pulse_job(dly)) for dly in tran_codes]
    if phase:
        jobs.append(("phase", phase_job))
    for index, (name, job) in enumerate(jobs):
        progress.say(f"tables: {name} ({index + 1} of {len(jobs)}), log under {folder / name}")
        results[name] = timed(name, job)
    figures["cpu_s_ngspice"] = sum(figures[f"cpu_s_{name}"] for name, _ in jobs)

    # channel fit
    f = channel.uniform_grid()
    ch_f, ch_h = results["channel"]
    fit = timed("channel_fit", lambda: channel.fit_channel(ch_f, ch_h))
    t = np.arange(0, 4e-9, 0.5e-12)
    error, _ = channel.pulse_error(fit, ch_f, ch_h, t)
    figures["channel_fit_error_mv"] = 1e3 * error
    figures["channel_delay_ps"] = 1e12 * fit.delay
    h_fit = fit.response(f)
    h_fit[0] = h_fit[0].real

    # FFE tables onto the uniform grid
    ffe = results["ffe"]
    coarse = tap_grid()

    def uniform(path, names):
        f_read, columns = ac.read_table(path, names)
        if len(f_read) != TAP_F_POINTS:
            raise ValueError(f"{path}: {len(f_read)} points, expected {TAP_F_POINTS}")
        return [to_uniform(coarse, columns[name], f) for name in names]

    line = np.array([uniform(ffe / f"line_{dly:02d}.txt", [f"t{tap}" for tap in range(5)])
                     for dly in delay_codes])
    arrays = np.array([uniform(ffe / f"array_{tap}.txt", ["a"])[0] for tap in range(5)])
    load_on = np.array([1.0 / uniform(ffe / f"load_{tap}.txt", ["z"])[0] for tap in range(5)])
    load_off = 1.0 / uniform(ffe / "load_off.txt", ["z"])[0]
    transadmittance = arrays * load_on

    # large-signal scale from the transients
    pulses = {dly: results[f"pulse{dly:02d}"][:2] for dly in tran_codes}
    source_channel = channel.source_spectrum(f) * h_fit
    compression = compression_factors(f, source_channel, line, delay_codes, pulses)

    trim, threshold, density = results["slicer"]
    phase_table, skew_table = results.get("phase", (None, None))
    tables = Tables(corner=corner, vdd=vdd, f=f, channel=h_fit, delay_codes=delay_codes,
                    line=line, transadmittance=transadmittance, load_off=load_off,
                    load_on=load_on, compression=compression, phase=phase_table,
                    skew=skew_table, trim_mv=trim, threshold_mv=threshold,
                    noise_ffe_mv=1e3 * results["noise"],
                    noise_slicer_mv=1e3 * density * np.sqrt(1 / (2 * INTEGRATION)))

    # whole summing-node pulse against the transient at every code of it
    worst = 0.0
    for dly in tran_codes:
        t_tran, _, summed = results[f"pulse{dly:02d}"]
        model = tables.pulse(dly, [ac.TAP_FULL] * 5, t_tran)
        worst = max(worst, float(np.max(np.abs(model - summed))))
        figures[f"pulse_peak_mv_dly{dly}"] = 1e3 * float(np.max(np.abs(summed)))
    figures["pulse_error_mv"] = 1e3 * worst
    for tap in range(5):
        figures[f"tap{tap}_gain_full"] = tables.tap_gain(tap)
        figures[f"tap{tap}_compression"] = float(tables.compression[tap, REFERENCE_DELAY])
    figures["trim_reach_mv"] = float(min(-trim[0], trim[63]))
    figures["threshold_step_max_mv"] = float(np.max(np.diff(threshold)))
    figures["noise_ffe_mv"] = tables.noise_ffe_mv
    figures["noise_slicer_mv"] = tables.noise_slicer_mv
    figures["cpu_minutes_tables"] = (figures["cpu_s_ngspice"] + figures["cpu_s_channel_fit"]) / 60
    tables.figures = figures
    return tables


def main(argv=None):
    from khafe import corner
    parser = argparse.ArgumentParser(description="Khafe model tables at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--no-phase", action="store_true",
                        help="leave the phase bench out (design runs only)")
    parser.add_argument("--seed", type=int, default=None,
                        help="build under the lane's mismatch draw of this seed")
    args = parser.parse_args(argv)

    folder = Path(args.folder or ROOT / "build" / "model" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        header, vdd = corner.corner_header(args.corner, folder)
        netlist = corner.leaf_netlist(folder)
    tables = build(header, netlist, folder, args.corner, vdd, phase=not args.no_phase,
                   seed=args.seed)
    for name, value in tables.figures.items():
        print(f"{name} = {value:.6g}")
    tables.save(folder / "tables.npz")
    return 0


if __name__ == "__main__":
    sys.exit(main())

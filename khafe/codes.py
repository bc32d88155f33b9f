# ---------------------------------------------------------------------------
# codes.py    picks the lane's static codes from transistor runs
# ---------------------------------------------------------------------------
#
# Until the lane trains in its own run on the model, it runs on codes chosen
# here at each corner: the delay code and side taps by peak-distortion search
# over per-tap pulse responses from short transients at three delay codes near
# one UI, and the data phase code from the clock path's phase table. Nothing
# here is the logic's training.

import argparse
import json
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from khafe import prbs, spice, waves
from khafe.lane import (TX_COMMON, TX_RISE, TX_SWING, UI, Codes, clock_pwl, code_sources,
                        loaded_ffe)

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "khafe.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

TAP_FULL      = 31
DELAY_TARGETS = (57.5e-12, 62.5e-12, 67.5e-12)
PHASE_CODES   = (0, 16, 32, 48, 63)   # interpolated between; the phase steps are near even
# At ss the phase delay, loaded as in the receive slice, loses the clock at the
# top codes, so the table and the choice stop at code 48 there.
PHASE_TOP     = {"ss": 48}
PULSE_AT      = 10 * UI       # whole UIs, as the lane's TX_START
PULSE_STOP    = 2.4e-9
CURSORS       = range(-3, 12)


# ---------------------------------------------------------------------------
# Corner header
# ---------------------------------------------------------------------------

def corner_header(corner, folder, ffe_wire=1):
    table = tomllib.loads(LIMITS.read_text())
    for entry in table["corner"]:
        if entry["name"] == corner:
            break
    else:
        raise ValueError(f"corner {corner} is not in {LIMITS.name}")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    params = dict(entry["params"])
    params["ffe_wire"] = ffe_wire
    lines = [f"* {corner}",
             f".include {pdk}/asap7/models/ngspice/{MODELS[entry['process']]}",
             f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, float(entry["vdd"])


def cell_includes(names):
    return [f".include {ROOT / 'circuits' / (name + '.sp')}" for name in names]


LEAVES = ["khafe_term", "khafe_input", "khafe_dcode", "khafe_delay", "khafe_coef", "khafe_sum",
          "khafe_slicer", "khafe_dac", "khafe_vth", "khafe_phase", "khafe_clkrx",
          "khafe_div2", "khafe_deser", "khafe_retime"]


# ---------------------------------------------------------------------------
# Delay code from the .ac delay table
# ---------------------------------------------------------------------------

def delay_table(header, folder, vdd):
    """Group delay at 1 GHz of the second delay cell, loaded as in the lane, at each code."""
    deck = folder / "delay.sp"
    lines = ["* khafe codes: delay table of one loaded tap delay",
             f".include {header}", *cell_includes(LEAVES),
             f".include {ROOT / 'circuits' / 'khafe_ffe.sp'}", "",
             "Vdd vdd 0 {vdd}",
             "Vin in 0 dc 0 ac 1",
             "Rsp in inx 50",
             "Rsn 0 iny 50",
             "Cacp inx inp 10n",
             "Cacn iny inn 10n",
             *loaded_ffe([f"dly{b}" for b in range(5)]),
             *[f"Vdly{b} dly{b} 0 0" for b in range(5)]]
    for tap in range(5):
        lines += code_sources(f"t{tap}c", TAP_FULL, 5) + [f"Vt{tap}s t{tap}s 0 0"]
    lines += [".options klu", ".control"]
    for code in range(32):
        lines += [f"alter vdly{b} dc = {vdd if (code >> b) & 1 else 0}" for b in range(5)]
        lines += ["ac lin 3 0.9e9 1.1e9",
                  "let ph = cph((v(xffe.tap2p) - v(xffe.tap2n)) / (v(xffe.tap1p) - v(xffe.tap1n)))",
                  "let gd = -(ph[2] - ph[0]) / (2 * pi * 0.2e9)",
                  f"echo khafe_delay {code} $&gd"]
    lines += ["echo khafe_delay_table_done", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    log = spice.run(deck, folder, timeout_s=1800)
    return printed_table(log, "khafe_delay", list(range(32)))


def printed_table(log, tag, keys):
    values = {}
    for line in Path(log).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == tag:
            values[int(words[1])] = float(words[2])
    if sorted(values) != sorted(keys):
        raise RuntimeError(f"{tag}: {len(values)} of {len(keys)} values printed in {log}")
    return np.array([values[k] for k in keys])


# ---------------------------------------------------------------------------
# Tap pulse responses
# ---------------------------------------------------------------------------

def symbol_pwl(step):
    """One symbol from the idle level and back, with the transmitter's ramps."""
    ramp = TX_RISE / 0.8
    return [(0.0, TX_COMMON), (PULSE_AT - ramp / 2, TX_COMMON), (PULSE_AT + ramp / 2, TX_COMMON + step),
            (PULSE_AT + UI - ramp / 2, TX_COMMON + step), (PULSE_AT + UI + ramp / 2, TX_COMMON),
            (PULSE_STOP, TX_COMMON)]


def pulse_deck(header, folder, dly, tap, data_file):
    pwl_p = prbs.pwl_text(symbol_pwl(+TX_SWING / 2))
    pwl_n = prbs.pwl_text(symbol_pwl(-TX_SWING / 2))
    lines = ["* khafe codes: pulse response of one tap",
             f".include {header}", *cell_includes(LEAVES),
             f".include {ROOT / 'circuits' / 'khafe_ffe.sp'}",
             f".include {ROOT / 'channel' / 'khafe_channel.sp'}",
             f".include {ROOT / 'channel' / 'khafe_txpad.sp'}", "",
             "Vdd vdd 0 {vdd}",
             f"Vtxp txp 0 PWL({pwl_p})",
             f"Vtxn txn 0 PWL({pwl_n})",
             "Xtx txp txn chp chn 0 khafe_txpad",
             "Xch chp chn inp inn 0 khafe_channel",
             *loaded_ffe([f"dly{b}" for b in range(5)]),
             *code_sources("dly", dly, 5)]
    for index in range(5):
        lines += code_sources(f"t{index}c", TAP_FULL if index == tap else 0, 5)
        lines.append(f"Vt{index}s t{index}s 0 0")
    lines += [".options klu", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.5p {PULSE_STOP} 0 1p",
              f"wrdata {data_file} v(sp) v(sn)",
              "echo khafe_pulse_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_responses(header, folder, dly):
    """Differential response of each tap at full code to one transmitted symbol."""
    folder.mkdir(parents=True, exist_ok=True)

    def one(tap):
        run = folder / f"tap{tap}"
        run.mkdir(exist_ok=True)
        spice.write_spiceinit(run, os.environ.get("PDK_ROOT", "/opt/pdk"))
        deck = run / "pulse.sp"
        data = run / "pulse.dat"
        deck.write_text(pulse_deck(header, run, dly, tap, data))
        spice.run(deck, run, timeout_s=1800)
        table = spice.read_wrdata(data, ["v(sp)", "v(sn)"])
        t = table["time"]
        diff = table["v(sp)"] - table["v(sn)"]
        base = waves.sample(t, diff, np.array([PULSE_AT - 20e-12]))[0]
        return t, diff - base

    with ThreadPoolExecutor(max_workers=int(os.environ.get("KHAFE_JOBS", "5"))) as pool:
        return list(pool.map(one, range(5)))


# ---------------------------------------------------------------------------
# Tap search by peak distortion
# ---------------------------------------------------------------------------

def cursor_samples(responses, phases):
    """Array [phase, tap, cursor] of each tap's pulse at UI spacing."""
    cursors = UI * np.array(list(CURSORS))
    out = np.zeros((len(phases), len(responses), len(cursors)))
    for tap, (t, h) in enumerate(responses):
        for index, phase in enumerate(phases):
            times = np.clip(phase + cursors, t[0], t[-1])
            out[index, tap] = waves.sample(t, h, times)
    return out


def peak_distortion(weights, samples):
    """Differential eye opening at each phase: main cursor less the sum of the others."""
    pulses = np.einsum("t,ptk->pk", weights, samples)
    main = pulses[:, -min(CURSORS)]
    return 2 * (main - (np.sum(np.abs(pulses), axis=1) - np.abs(main)))


def search_taps(responses, main_tap=1, phases=32):
    """Coordinate search of the side taps for the widest peak-distortion eye."""
    t, h = responses[main_tap]
    peak = t[int(np.argmax(h))]
    grid = peak + UI * (np.arange(phases) / phases - 0.5)
    samples = cursor_samples(responses, grid)
    codes = np.zeros(5, dtype=int)
    codes[main_tap] = TAP_FULL
    score = np.max(peak_distortion(codes / TAP_FULL, samples))
    for sweep in range(4):
        moved = False
        for tap in range(5):
            if tap == main_tap:
                continue
            for value in range(-TAP_FULL, TAP_FULL + 1):
                trial = codes.copy()
                trial[tap] = value
                opening = np.max(peak_distortion(trial / TAP_FULL, samples))
                if opening > score + 1e-6:
                    codes, score = trial, opening
                    moved = True
        if not moved:
            break
    openings = peak_distortion(codes / TAP_FULL, samples)
    best = int(np.argmax(openings))
    return codes, openings[best], grid[best]


# ---------------------------------------------------------------------------
# Data phase code from the clock path
# ---------------------------------------------------------------------------

def phase_table(header, folder, vdd, codes=PHASE_CODES, top=63):
    """Mean sampling instant of the even and odd slicers, modulo one UI, at each given code."""
    deck = folder / "phase.sp"
    codes = [code for code in codes if code <= top]
    clock_p, clock_n = clock_pwl(1.6e-9)
    lines = ["* khafe codes: data clock edge against phase code",
             f".include {header}", *cell_includes(LEAVES), "",
             "Vdd vdd 0 {vdd}",
             f"Vckp ckps 0 PWL({clock_p})",
             f"Vckn ckns 0 PWL({clock_n})",
             "Rckp ckps ckp 50", "Rckn ckns ckn 50", "Cckp ckp 0 50f", "Cckn ckn 0 50f",
             "Xckrx ckp ckn ck vdd 0 khafe_clkrx",
             "Xpd ck pd0 pd1 pd2 pd3 pd4 pd5 ckd ckdb vdd 0 khafe_phase",
             "Xpm ck 0 0 0 0 0 0 ckm ckmb vdd 0 khafe_phase",
             "Vsp sp 0 0.33", "Vsn sn 0 0.32",
             "Xs1 sp sn ckd tp1 tn1 q1 qb1 vdd 0 khafe_slicer",
             "Xs2 sp sn ckdb tp2 tn2 q2 qb2 vdd 0 khafe_slicer",
             "Xt1 ckd 0 0 0 0 0 vdd tp1 tn1 vdd 0 khafe_dac",
             "Xt2 ckdb 0 0 0 0 0 vdd tp2 tn2 vdd 0 khafe_dac",
             "Xdiv ckd 0 ck4 ck4b vdd 0 khafe_div2",
             *[f"Vpd{b} pd{b} 0 0" for b in range(6)],
             ".options klu",
             ".control"]
    for code in codes:
        lines += [f"alter vpd{b} dc = {vdd if (code >> b) & 1 else 0}" for b in range(6)]
        lines += ["tran 0.5p 1.6n 0 1p",
                  f"meas tran edge when v(ckd)={vdd / 2} rise=last",
                  f"meas tran edgeb when v(ckdb)={vdd / 2} rise=last",
                  f"echo khafe_phase {code} $&edge",
                  f"echo khafe_phaseb {code} $&edgeb"]
    lines += ["echo khafe_phase_table_done", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    log = spice.run(deck, folder, timeout_s=3600)
    even = printed_table(log, "khafe_phase", codes)
    odd = printed_table(log, "khafe_phaseb", codes)
    # the two slicers sample one UI apart, so centre their mean instant
    odd_folded = even + ((odd - even) / UI + 0.5) % 1.0 * UI - 0.5 * UI
    measured = (even + odd_folded) / 2
    return np.interp(np.arange(top + 1), list(codes), measured)


def pick_phase(edges, centre):
    """Code whose ckd edge lands nearest the eye centre, modulo one UI."""
    offsets = [abs(((edge - centre) / UI + 0.5) % 1.0 - 0.5) for edge in edges]
    return int(np.argmin(offsets)), min(offsets)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="pick the lane's static codes at a corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--phase-only", action="store_true",
                        help="keep the delay and tap codes of the existing file, redo the phase")
    args = parser.parse_args(argv)

    folder = Path(args.folder or ROOT / "build" / "codes" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    header, vdd = corner_header(args.corner, folder)

    out = ROOT / "codes" / f"{args.corner}.json"
    if args.phase_only:
        kept = json.loads(out.read_text())
        dly, opening, centre = kept["dly"], kept["pd_eye_mvppd"] / 1e3, kept["centre_ps"] * 1e-12
        taps = np.array([code * (-1 if sign else 1) for code, sign in kept["taps"]])
        delay_ps = kept["delay_ps"]
        edges = phase_table(header, folder, vdd, top=PHASE_TOP.get(args.corner, 63))
    else:
        delays = delay_table(header, folder, vdd)
        print("delay table, ps: " + " ".join(f"{d * 1e12:.1f}" for d in delays))

        # phase table in parallel with the coarse delay search
        with ThreadPoolExecutor(max_workers=1) as pool:
            phase_job = pool.submit(phase_table, header, folder, vdd,
                                    top=PHASE_TOP.get(args.corner, 63))
            best = None
            candidates = sorted({int(np.argmin(np.abs(delays - target)))
                                 for target in DELAY_TARGETS})
            for dly in candidates:
                responses = pulse_responses(header, folder / f"dly{dly}", dly)
                taps, opening, centre = search_taps(responses)
                print(f"delay code {dly} ({delays[dly] * 1e12:.1f} ps): taps {taps.tolist()}, "
                      f"peak-distortion eye {opening * 1e3:.1f} mVppd")
                if best is None or opening > best[2]:
                    best = (dly, taps, opening, centre)
            edges = phase_job.result()
        dly, taps, opening, centre = best
        delay_ps = round(float(delays[dly]) * 1e12, 2)
        print(f"chosen delay code {dly}, centre {centre * 1e12:.1f} ps after the bench's time zero")

    phase_code, offset = pick_phase(edges, centre)
    print(f"data phase code {phase_code}: {offset:.3f} UI from the centre")

    codes = {
        "generator": "python3 -m khafe.codes --corner " + args.corner,
        "corner": args.corner,
        "dly": dly,
        "taps": [[int(abs(c)), int(c < 0)] for c in taps],
        "trim_even": 32, "trim_odd": 32, "trim_mon": 32, "vth": 32,
        "phase_data": phase_code, "phase_mon": 0,
        "delay_ps": delay_ps,
        "pd_eye_mvppd": round(float(opening) * 1e3, 2),
        "centre_ps": round(float(centre) * 1e12, 2),
    }
    Codes(dly=dly, taps=[tuple(t) for t in codes["taps"]], trim_even=32, trim_odd=32,
          trim_mon=32, vth=32, phase_data=phase_code, phase_mon=0).check()
    out.parent.mkdir(exist_ok=True)
    out.write_text(json.dumps(codes, indent=2) + "\n")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

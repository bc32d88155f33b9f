# ---------------------------------------------------------------------------
# bench.py    benches model and lane: tables, training, margin, transistors
# ---------------------------------------------------------------------------

import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from khafe import lane, mismatch, progress, train
from khafe.model import adc, stateye, tables as block_tables
from khafe.model.link import Codes
from khafe.model.tables import UI


# ---------------------------------------------------------------------------
# Trained codes
# ---------------------------------------------------------------------------

def lane_codes(codes, source):
    """The model's codes as the transistor lane takes them."""
    return lane.Codes(dly=codes.delay, taps=[(abs(tap), int(tap < 0)) for tap in codes.taps],
                      trim_even=codes.trim_even, trim_odd=codes.trim_odd,
                      trim_mon=codes.trim_mon, vth=codes.threshold,
                      phase_data=codes.phase_data, phase_mon=codes.phase_mon,
                      sel_data=codes.sel_data, sel_mon=codes.sel_mon, skew=codes.skew,
                      source=source)


def code_figures(codes):
    figures = {"code_delay": codes.delay}
    for tap, value in enumerate(codes.taps):
        figures[f"code_tap{tap}"] = value
    for name in ("trim_even", "trim_odd", "trim_mon", "threshold", "phase_data", "sel_data",
                 "phase_mon", "sel_mon", "skew"):
        figures[f"code_{name}"] = getattr(codes, name)
    return figures


# ---------------------------------------------------------------------------
# Eye of the logic's scan
# ---------------------------------------------------------------------------

def joined_run(contour, centre, ui_codes):
    """Open phase codes of the eye through centre, as (virtual, physical) pairs in order.

    A run that reaches an end of the 64 codes goes on ui_codes codes back from the other
    end, because codes one UI apart show the same eye. It is never longer than one UI.
    """
    if len(contour) != 64:
        raise ValueError("the scan needs 64 phase codes")
    if not 1 <= ui_codes <= 127:
        raise ValueError(f"{ui_codes} phase codes in one UI is out of range")
    if not 0 <= centre <= 63:
        raise ValueError(f"centre code {centre} is out of range")

    def physical(virtual):
        while virtual > 63:
            virtual -= ui_codes
        while virtual < 0:
            virtual += ui_codes
        return virtual if 0 <= virtual <= 63 else None

    if contour[centre] is None:
        return []
    low = high = centre
    while high - low + 1 < ui_codes:
        code = physical(high + 1)
        if code is None or contour[code] is None:
            break
        high += 1
    while high - low + 1 < ui_codes:
        code = physical(low - 1)
        if code is None or contour[code] is None:
            break
        low -= 1
    return [(virtual, physical(virtual)) for virtual in range(low, high + 1)]


def scan_eye(contour, threshold_mv, monitor_instants, centre, ui_codes):
    """Height (V) and width (UI) of the scanned eye through the monitor's phase code.

    contour holds, for each monitor phase code, None or the lowest and highest
    error-free threshold codes. The eye is joined_run() through centre. A boundary
    lies between the last error-free code and the next, so each side is taken half a
    step out.
    """
    if len(contour) != 64 or len(threshold_mv) != 64 or len(monitor_instants) != 64:
        raise ValueError("the scan, the threshold table and the phase table need 64 codes")
    threshold = np.asarray(threshold_mv, dtype=float) * 1e-3
    step = float(np.mean(np.diff(threshold)))
    if not step > 0:
        raise ValueError("the threshold table must rise with its code")
    instants = np.asarray(monitor_instants, dtype=float)
    phase_step = float(np.mean(np.diff(instants)))
    if not phase_step > 0:
        raise ValueError("the phase table must rise with its code")
    run = joined_run(contour, centre, ui_codes)
    if not run:
        return 0.0, 0.0
    heights = []
    for _, code in run:
        lowest, highest = contour[code]
        if highest < lowest:
            raise ValueError(f"phase code {code}: highest threshold below lowest")
        heights.append(threshold[highest] - threshold[lowest] + step)

    # each wrap of ui_codes codes is one UI
    def instant(virtual, code):
        return instants[code] + UI * (virtual - code) / ui_codes

    width = (instant(*run[-1]) - instant(*run[0]) + phase_step) / UI
    return max(heights), width


def eye_error_pct(height, width, reference_height, reference_width):
    """Larger of the relative height and width errors against a reference eye, in %."""
    if not reference_height > 0 or not reference_width > 0:
        raise ValueError("the reference eye is closed")
    return 100 * max(abs(height - reference_height) / reference_height,
                     abs(width - reference_width) / reference_width)


# ---------------------------------------------------------------------------
# Bathtubs
# ---------------------------------------------------------------------------

BATHTUB_FILE = "bathtub.json"


def write_bathtubs(path, corner, tables, codes, tubs):
    """Even and odd bathtubs of the timing margin, with their trained instants, as JSON."""
    from khafe.model.link import Link
    instants = Link(tables, noise=False).sample_offsets(codes)[:2]
    record = {"corner": corner, "ber_target": stateye.BER_TARGET,
              "jitter_rms_ps": 1e12 * stateye.JITTER_RMS, "noise_mv": tables.noise_mv,
              "clock_edge_ps": 1e12 * lane.CLK_DELAY, "codes": code_figures(codes)}
    for name, tub, instant in zip(("even", "odd"), tubs, instants):
        record[name] = {"instant_ps": 1e12 * instant, "margin_ui": tub.margin_ui,
                        "phases_ui": tub.phases.tolist(), "ber": tub.ber.tolist()}
    Path(path).write_text(json.dumps(record, indent=1, default=int))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def cpu_minutes():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(use.ru_utime + use.ru_stime for use in used) / 60


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Khafe benches model and lane")
    parser.add_argument("bench", choices=("model", "lane"))
    parser.add_argument("--bits", type=int, default=lane.BITS)
    args = parser.parse_args(argv)

    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"{', '.join(missing)} must be set", file=sys.stderr)
        return 2
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])

    # block tables and offsets under the lane's draw, and training
    seed = lane.MISMATCH_SEED
    progress.say(f"{args.bench} bench at {corner}: block tables, log under {folder}")
    tables = block_tables.build(header, netlist, folder / "tables", corner, vdd, seed=seed)
    progress.say("slicer offsets under the lane's draw")
    tables.offsets_mv, slicers = block_tables.lane_offsets(header, netlist, folder / "offsets",
                                                           vdd, seed)
    print(f"mismatch seed {seed}: threshold offset sigma {mismatch.SIGMA_VT * 1e3:g} mV on "
          f"every transistor of the receive slice")
    for result in slicers:
        print(f"note: {result.unit.slicer} slicer under the draw: trip point "
              f"{result.untrimmed_mv:+.3f} mV at trim code 32")
    trained = train.train(tables, folder / "train")
    last = trained.last
    if not last.done or last.failed:
        print(f"bring-up ended in step {last.step} without a trained lane, flags "
              f"{', '.join(last.flag_names) or 'none'}", file=sys.stderr)
        return 1
    codes = Codes(**trained.codes)
    figures = {"bringup_clocks": trained.bringup_words, "mismatch_seed": seed,
               "clock_edge_ps": 1e12 * lane.CLK_DELAY}
    for name, value in tables.offsets_mv.items():
        figures[f"model_offset_{name}_mv"] = value
    progress.say("FFE noise at the trained codes, then the margin")
    tables.noise_ffe_mv = block_tables.ffe_noise_mv(header, netlist, folder / "noise", vdd,
                                                    codes.delay, codes.taps, seed)
    margin, tubs = stateye.timing_margin(tables, codes)
    write_bathtubs(folder / BATHTUB_FILE, corner, tables, codes, tubs)
    figures["margin_ui"] = margin
    figures["margin_ui_even"] = tubs[0].margin_ui
    figures["margin_ui_odd"] = tubs[1].margin_ui
    figures.update(adc.figures(tables, codes))
    figures.update(code_figures(codes))
    for tap in range(5):
        figures[f"tap{tap}_gain_full"] = tables.tap_gain(tap)
    figures["noise_ffe_mv"] = tables.noise_ffe_mv
    figures["noise_mv"] = tables.noise_mv
    model_opening = stateye.model_eye(tables, codes)
    figures["model_eye_height_mv"] = 1e3 * model_opening.height
    figures["model_eye_width_ui"] = model_opening.width
    scan_height, scan_width = scan_eye(trained.contour, tables.threshold_mv,
                                       tables.phase["monitor"][codes.sel_mon], codes.phase_mon,
                                       trained.settings["ui_mon"])
    figures["scan_eye_height_mv"] = 1e3 * scan_height
    figures["scan_eye_width_ui"] = scan_width
    figures["tables_cpu_minutes"] = tables.figures["cpu_minutes_tables"]
    figures["training_cpu_minutes"] = trained.cpu_seconds / 60

    if args.bench == "lane":
        source = f"training on the model at {corner}"
        result = lane.run_and_measure(header, netlist, lane_codes(codes, source),
                                      folder / "lane", vdd, args.bits)
        figures.update(result.figures)
        height, width = result.figures["eye_height_mv"] / 1e3, result.figures["eye_width_ui"]
        figures["model_eye_error_pct"] = eye_error_pct(model_opening.height,
                                                       model_opening.width, height, width)
        figures["scan_eye_error_pct"] = eye_error_pct(scan_height, scan_width, height, width)
        for note in result.notes:
            print(f"note: {note}")

    figures["cpu_minutes"] = cpu_minutes()
    print(f"codes: {codes}")
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# __main__.py    model tables, margin, eye and link speed at one corner
# ---------------------------------------------------------------------------

import argparse
import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

from khafe.model import stateye, tables as block_tables
from khafe.model.link import PULSE_SPAN, PULSE_STEP, Codes, Link

ROOT = Path(__file__).resolve().parents[2]
SPEED_WORDS = 20000


def static_codes(corner):
    """Delay and tap codes of the lane's code file for the corner, or None."""
    path = ROOT / "codes" / f"{corner}.json"
    if not path.exists():
        return None
    data = json.loads(path.read_text())
    taps = [-code if sign else code for code, sign in data["taps"]]
    return Codes(delay=data["dly"], taps=taps)


def searched_codes(tables, delays=range(0, 32, 2)):
    """Delay and taps by the code picker's peak-distortion search on the model's pulses.

    The search keeps the main tap at +31, so an FFE whose main tap inverts at
    sign 0 is searched on negated pulses and given negated codes.
    """
    from khafe.codes import search_taps
    t = np.arange(0.0, PULSE_SPAN, PULSE_STEP)
    best = None
    for delay in delays:
        responses = []
        for tap in range(5):
            taps = [31 if index == tap else 0 for index in range(5)]
            responses.append(tables.pulse(delay, taps, t))
        main = responses[1]
        polarity = 1 if main.max() >= -main.min() else -1
        taps, opening, _ = search_taps([(t, polarity * pulse) for pulse in responses])
        if best is None or opening > best[0]:
            best = (opening, Codes(delay=delay, taps=[polarity * int(tap) for tap in taps]))
    return best[1]


def link_speed(tables, codes, words=SPEED_WORDS):
    """CPU seconds per word at fixed codes, and with a new tap set every word."""
    link = Link(tables, rng_seed=1)
    link.word(codes)
    start = time.process_time()
    for _ in range(words):
        link.word(codes)
    steady = (time.process_time() - start) / words
    start = time.process_time()
    for step in range(100):
        taps = list(codes.taps)
        taps[2], taps[3] = step % 31, -(step // 31)
        link.word(Codes(delay=codes.delay, taps=taps))
    return steady, (time.process_time() - start) / 100


def main(argv=None):
    parser = argparse.ArgumentParser(description="Khafe model figures at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tables", default=None, help="tables.npz of an earlier run")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--no-phase", action="store_true")
    parser.add_argument("--search", action="store_true",
                        help="search the taps on the model even where a codes file exists")
    args = parser.parse_args(argv)

    if args.tables:
        tables = block_tables.Tables.load(args.tables)
    else:
        folder = args.folder or str(ROOT / "build" / "model" / args.corner)
        argv_tables = ["--corner", args.corner, "--folder", folder]
        block_tables.main(argv_tables + (["--no-phase"] if args.no_phase else []))
        tables = block_tables.Tables.load(Path(folder) / "tables.npz")

    codes = None if args.search else static_codes(tables.corner)
    source = f"codes/{tables.corner}.json"
    if codes is None:
        codes = searched_codes(tables)
        source = "a peak-distortion search on the model"
    opening = stateye.model_eye(tables, codes)
    centred = stateye.centred_offsets(tables, codes)
    figures = {"model_eye_height_mv": 1e3 * opening.height,
               "model_eye_width_ui": opening.width,
               "noise_mv": tables.noise_mv}
    margin, tubs = stateye.timing_margin(tables, codes, instants=centred)
    figures["margin_ui_at_centre"] = margin
    if tables.phase is not None:
        # the data phase code nearest the eye centre, as the phase alignment leaves it
        codes, distance = stateye.nearest_phase(tables, codes, centred[0])
        margin, tubs = stateye.timing_margin(tables, codes)
        figures["phase_data_code"] = codes.phase_data + 64 * codes.sel_data
        figures["phase_code_from_centre_ui"] = distance
        figures["margin_ui"] = margin
    figures["margin_ui_even"] = tubs[0].margin_ui
    figures["margin_ui_odd"] = tubs[1].margin_ui
    for tap in range(5):
        figures[f"tap{tap}_gain_full"] = tables.tap_gain(tap)

    if tables.phase is None:
        # a linear stand-in table, for the speed figure only
        tables.phase = block_tables.reference_tables().phase
    steady, changing = link_speed(tables, codes)
    figures["link_us_per_word"] = 1e6 * steady
    figures["link_us_per_word_new_taps"] = 1e6 * changing
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_minutes"] = sum(use.ru_utime + use.ru_stime for use in used) / 60

    print(f"codes: delay {codes.delay}, taps {list(codes.taps)} from {source}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

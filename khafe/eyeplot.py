# ---------------------------------------------------------------------------
# eyeplot.py    eye PNG from a finished lane run
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from khafe import lane, plots, prbs, spice


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye at the slicer input from a lane run")
    parser.add_argument("run", help="the lane's run folder (holding lane.dat)")
    parser.add_argument("png")
    parser.add_argument("--bits", type=int, default=300)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args(argv)

    data = spice.read_wrdata(Path(args.run) / "lane.dat", lane.SAVED)
    bits = prbs.prbs7(args.bits)
    stop_time = lane.TX_START + args.bits * lane.UI
    result = lane.measure(data, bits, args.vdd, stop_time)
    t = data["time"]
    title = (f"slicer input, {args.corner}, schematic, {result.figures['bits']} bits compared, "
             f"{result.figures['errors']} errors; height {result.figures['eye_height_mv']:.1f} "
             f"mVppd, width {result.figures['eye_width_ui']:.2f} UI")
    plots.eye_png(t, data["v(xrx.sp)"] - data["v(xrx.sn)"], lane.TX_START, lane.UI,
                  lane.TX_START + lane.SETTLE_BITS * lane.UI, t[-1], args.png, title,
                  centre=result.centre, instants=result.instants)
    return 0


if __name__ == "__main__":
    sys.exit(main())

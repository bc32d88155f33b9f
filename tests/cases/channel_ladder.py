# ---------------------------------------------------------------------------
# channel_ladder.py    ladder transfer case at tt, for the fit tests
# ---------------------------------------------------------------------------

import sys
import tempfile
from pathlib import Path

from khafe import corner
from khafe.model import channel

CASE = Path(__file__).with_name("channel_ladder_tt.txt")
STOP = 40e9


def main():
    with tempfile.TemporaryDirectory() as folder:
        header, vdd = corner.corner_header("tt", folder)
        netlist = corner.leaf_netlist(folder)
        f, h = channel.run_channel(header, netlist, Path(folder) / "channel", vdd)
    keep = f <= STOP
    rows = [" frequency real(h) imag(h)"]
    rows += [f" {freq:.6e} {value.real:.5e} {value.imag:.5e}"
             for freq, value in zip(f[keep], h[keep])]
    CASE.write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

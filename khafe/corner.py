# ---------------------------------------------------------------------------
# corner.py    corner header and leaf netlist for design runs
# ---------------------------------------------------------------------------

import os
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "khafe.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def corner_header(corner, folder, ffe_wire=1):
    """The sign-off header of a locked corner, written to folder; returns it and vdd."""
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


def leaf_netlist(folder):
    """Every leaf subcircuit; khafe_ffe and khafe_rx are included by the decks."""
    leaves = [path for path in sorted((ROOT / "circuits").glob("khafe_*.sp"))
              if path.stem not in ("khafe_ffe", "khafe_rx")]
    path = Path(folder) / "netlist.spice"
    path.write_text("".join(f".include {leaf}\n" for leaf in leaves))
    return path

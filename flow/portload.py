#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# portload.py    the routed logic's input pins on the lines, as a SPICE load
# ---------------------------------------------------------------------------
#
# Reads the flow's routed netlist and extraction and writes, for every data
# and monitor line and for clk2g, the cells that the port drives (transistors
# from the kit's cell netlists) and the port net's routed capacitance. The
# lane bench puts this load on the receive slice's outputs.
#
#   python3 flow/portload.py RESULTS_FOLDER --run RUN [--out flow/khafe_logic_load.sp]

import argparse
import os
import re
import sys
import textwrap
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OUT       = ROOT / "flow" / "khafe_logic_load.sp"

# Ports of the load subcircuit, as khafe_rx names its lines, and the logic's port bits
LINES = [(f"d{k}", f"d[{k}]") for k in range(8)] + [(f"m{k}", f"m[{k}]") for k in range(4)]
PORTS = LINES + [("clk2g", "clk2g")]

# Route between khafe_rx's outputs and the logic's pins, which has no layout
# yet: 2 fF a line and 3 fF on clk2g, about 10 and 15 um of M2 to M4
TOP_WIRE_F = {"clk2g": 3e-15}
TOP_WIRE_LINE_F = 2e-15

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class LoadError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def port_loads(verilog_text, ports):
    """{port bit: [(cell, instance, pin, {pin: net})]} of every instance on the port's net.

    The routed netlist names a port bit's net as the bit itself, so the pins
    that take the bit are those that the port drives.
    """
    body = re.sub(r"//[^\n]*", "", verilog_text)
    loads = {port: [] for port in ports}
    for match in re.finditer(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", body, re.M | re.S):
        cell, instance, pins_text = match.groups()
        if cell in ("module", "input", "output", "wire", "inout", "assign"):
            continue
        pins = {pin: net.strip() for pin, net in
                re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins_text)}
        for pin, net in pins.items():
            name = net[1:].strip() if net.startswith("\\") else net
            if name in loads:
                loads[name].append((cell, instance, pin, pins))
    for port, found in loads.items():
        if not found:
            raise LoadError(f"no cell takes the port bit {port} in the routed netlist")
    return loads


def spef_caps(spef_text, nets):
    """{net: routed capacitance in farads} from the extraction's D_NET totals."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF|F)\s*$", spef_text, re.M)
    if not unit:
        raise LoadError("extraction has no *C_UNIT line")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12, "F": 1.0}[unit.group(2)]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", spef_text, re.M))
    caps = {}
    for ref, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", spef_text, re.M):
        name = names.get(ref, ref).replace("\\", "")
        try:
            caps[name] = float(total) * scale
        except ValueError:
            raise LoadError(f"extraction gives net {name} the capacitance {total!r}") from None
    missing = [net for net in nets if net not in caps]
    if missing:
        raise LoadError(f"extraction has no net {', '.join(missing)}")
    return {net: caps[net] for net in nets}


def pin_directions(lef_text):
    """{cell: {pin: direction}} from a cell LEF."""
    directions = {}
    for macro, body in re.findall(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", lef_text, re.M | re.S):
        directions[macro] = dict(re.findall(r"^\s*PIN\s+(\S+)\s*$\s*DIRECTION\s+(\w+)", body, re.M))
    return directions


def cell_subckts(cdl_text, cells):
    """{cell: (ports, [device lines])} of the named cells from a CDL netlist."""
    found = {}
    for name, ports, body in re.findall(r"^\.SUBCKT\s+(\S+)\s+([^\n]*)\n(.*?)^\.ENDS",
                                        cdl_text, re.M | re.S | re.I):
        if name in cells:
            found[name] = (ports.split(), [line for line in body.splitlines() if line.strip()])
    missing = sorted(set(cells) - set(found))
    if missing:
        raise LoadError(f"cell netlist has no {', '.join(missing)}")
    return found


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

def device_line(line):
    """A CDL transistor as this kit's OSDI device: N prefix, nfin and l kept, w dropped."""
    words = line.split()
    if not words[0].upper().startswith("M") or len(words) < 6:
        raise LoadError(f"unexpected cell netlist line {line!r}")
    params = [word for word in words[6:] if word.split("=")[0].lower() in ("l", "nfin")]
    return " ".join(["N" + words[0][1:]] + words[1:6] + params)


def load_text(loads, caps, subckts, directions, source):
    lines = ["* " + "-" * 63,
             "* khafe_logic_load.sp    khafe_logic's input pins on the lines and clk2g",
             "* " + "-" * 63,
             "* Written by python3 flow/portload.py from the flow's routed netlist and",
             "* extraction; do not edit. Source:",
             *[f"*   {part}" for part in textwrap.wrap(source, 60)],
             "* Each port carries the cells that it drives in the routed logic and its",
             "* routed capacitance, plus the route from khafe_rx to the pin, which has",
             f"* no layout yet ({TOP_WIRE_LINE_F * 1e15:g} fF a line, "
             f"{TOP_WIRE_F['clk2g'] * 1e15:g} fF on clk2g).",
             ""]
    for cell in sorted(subckts):
        ports, devices = subckts[cell]
        lines.append(f".subckt {cell} {' '.join(ports)}")
        lines += [device_line(device) for device in devices]
        lines += [".ends", ""]
    names = [name for name, _ in PORTS]
    lines.append(f".subckt khafe_logic_load {' '.join(names)} vdd vss")
    for name, port in PORTS:
        wire = caps[port] + TOP_WIRE_F.get(name, TOP_WIRE_LINE_F)
        lines.append(f"* {port}: {len(loads[port])} pin(s), routed {caps[port] * 1e15:.3f} fF")
        for cell, instance, pin, pins in loads[port]:
            ports = subckts[cell][0]
            nodes = []
            for each in ports:
                if each in SUPPLIES:
                    nodes.append(SUPPLIES[each])
                elif pins.get(each) is not None and pins[each].lstrip("\\").strip() == port:
                    nodes.append(name)
                elif directions.get(cell, {}).get(each) == "OUTPUT":
                    nodes.append(f"{name}_{safe(instance)}_{each.lower()}")
                else:
                    raise LoadError(f"{cell} {instance} pin {each} is an input that is not on "
                                    f"{port}; only cells whose inputs are all on the port are "
                                    f"written")
            lines.append(f"X{name}_{safe(instance)} {' '.join(nodes)} {cell}")
        lines.append(f"Cw_{name} {name} vss {wire:.4e}")
    lines += [".ends", ""]
    return "\n".join(lines)


def safe(instance):
    return re.sub(r"\W", "_", instance.lstrip("\\")).strip("_")


def cell_flavour(cell):
    match = re.search(r"_ASAP7_75t_(R|L|SL)$", cell)
    if not match:
        raise LoadError(f"{cell} is not a cell of the kit's 7.5-track library")
    return match.group(1)


def build(results, out, run):
    verilog = results / "6_final.v"
    spef = results / "6_final.spef"
    for path in (verilog, spef):
        if not path.is_file():
            raise LoadError(f"missing {path}")
    ports = [port for _, port in PORTS]
    loads = port_loads(verilog.read_text(), ports)
    caps = spef_caps(spef.read_text(), ports)
    cells = sorted({cell for found in loads.values() for cell, *_ in found})
    subckts, directions = {}, {}
    for flavour in sorted({cell_flavour(cell) for cell in cells}):
        named = [cell for cell in cells if cell_flavour(cell) == flavour]
        cdl = PDK_ROOT / "asap7" / "netlist" / f"asap7sc7p5t_28_{flavour}.cdl"
        lef = FLOW_HOME / "platforms" / "asap7" / "lef" / f"asap7sc7p5t_28_{flavour}_1x_220121a.lef"
        subckts.update(cell_subckts(cdl.read_text(), named))
        directions.update(pin_directions(lef.read_text()))
    out.write_text(load_text(loads, caps, subckts, directions, f"6_final.v and 6_final.spef of {run}"))
    return loads, caps


def main(argv=None):
    parser = argparse.ArgumentParser(description="khafe_logic's port loads from the routed flow")
    parser.add_argument("results", type=Path, help="the flow's results folder (6_final.v, 6_final.spef)")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--run", required=True, help="the flow run named in the file's header")
    args = parser.parse_args(argv)
    loads, caps = build(args.results, args.out, args.run)
    for name, port in PORTS:
        cells = ", ".join(f"{cell}.{pin}" for cell, _, pin, _ in loads[port])
        print(f"{port}: {cells}; routed {caps[port] * 1e15:.3f} fF")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LoadError as error:
        print(f"portload: error: {error}", file=sys.stderr)
        sys.exit(1)

# ---------------------------------------------------------------------------
# mismatch.py    seeded threshold draws and the slicer mismatch bench
# ---------------------------------------------------------------------------

import argparse
import hashlib
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from statistics import NormalDist

from khafe import prbs, spice

# ---------------------------------------------------------------------------
# Draws
# ---------------------------------------------------------------------------

SIGMA_VT = 10e-3              # V, threshold offset of every transistor, one sigma
# The kit's BSIM-CMG lowers the threshold by delvtrand for both polarities: a
# delvtrand of +10 mV gives an NMOS the drain current of a gate 10 mV higher.
# A drawn threshold shift is therefore written with its sign reversed.
DELVTRAND_SIGN = -1


class NetlistError(ValueError):
    pass


def threshold_shift(seed, path):
    """Threshold shift (V) of the device at a hierarchical path, for one seed.

    The value depends only on the seed and the lower-case path, so a device named
    by the same path gets the same shift in every deck.
    """
    if not isinstance(seed, int) or seed < 0:
        raise ValueError(f"seed must be a non-negative integer, not {seed!r}")
    path = path.strip().lower()
    if not path:
        raise ValueError("a device path is needed")
    digest = hashlib.sha256(f"khafe-delvt/{seed}/{path}".encode()).digest()
    uniform = ((int.from_bytes(digest[:8], "big") >> 11) + 0.5) / 2**53
    return SIGMA_VT * NormalDist().inv_cdf(uniform)


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)     # joined element lines, no comments


def logical_lines(text, source):
    """Lines with continuations joined and comments removed, with their line numbers."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(" $ ", 1)[0].split("\t$ ", 1)[0].rstrip()
        if line.startswith("$"):
            continue
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
            continue
        joined.append((number, stripped))
    return joined


def read_subckts(paths):
    """Every .subckt of the files, following .include; names in lower case."""
    subckts = {}
    seen = set()

    def read(path):
        path = Path(path).resolve()
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise NetlistError(f"no netlist at {path}")
        current = None
        for number, line in logical_lines(path.read_text(errors="replace"), path):
            words = line.split()
            keyword = words[0].lower()
            where = f"{path}:{number}"
            if keyword in (".include", ".inc"):
                if len(words) != 2:
                    raise NetlistError(f"{where}: .include needs one file")
                target = Path(words[1].strip("'\""))
                read(target if target.is_absolute() else path.parent / target)
            elif keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt inside {current.name}")
                if len(words) < 3:
                    raise NetlistError(f"{where}: .subckt needs a name and ports")
                current = Subckt(words[1].lower(), [port.lower() for port in words[2:]])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends with no .subckt")
                # signoff repeats a shared child in each parent's netlist, so an
                # identical second definition is taken as the first
                earlier = subckts.setdefault(current.name, current)
                if (earlier.ports, earlier.lines) != (current.ports, current.lines):
                    raise NetlistError(f"{where}: {current.name} is defined twice, differently")
                current = None
            elif current is not None:
                check_element(line, where)
                current.lines.append(line)
        if current is not None:
            raise NetlistError(f"{path}: {current.name} has no .ends")

    for path in paths:
        read(path)
    return subckts


def check_element(line, where):
    words = line.split()
    letter = words[0][0].lower()
    if letter == "n":
        # name, drain, gate, source, bulk, model and at least one parameter
        if len(words) < 7 or any("=" in word for word in words[1:6]):
            raise NetlistError(f"{where}: transistor line not understood: {line}")
        if any(word.lower().startswith("delvtrand") for word in words):
            raise NetlistError(f"{where}: {words[0]} already carries delvtrand")
    elif letter == "x":
        if instance_cell(words) is None:
            raise NetlistError(f"{where}: instance line not understood: {line}")
    elif letter in "rcvie":
        if len(words) < 4:
            raise NetlistError(f"{where}: element line not understood: {line}")
    elif letter == ".":
        raise NetlistError(f"{where}: {words[0]} inside a subcircuit is not supported")
    else:
        raise NetlistError(f"{where}: element {words[0]} is not supported")


def instance_cell(words):
    """Index of the subcircuit name in an instance line's words, before any parameters."""
    index = len(words) - 1
    while index > 0 and "=" in words[index]:
        index -= 1
    return index if index >= 2 and "=" not in words[index] else None


# ---------------------------------------------------------------------------
# Mismatched copies
# ---------------------------------------------------------------------------

@dataclass
class Copy:
    name: str                 # subcircuit to instantiate
    text: str                 # its definition and those of its own copies
    devices: dict             # device path -> threshold shift, V


def mismatched(subckts, cell, path, seed, tag):
    """A copy of cell and everything below it, with a drawn shift on every transistor.

    path is the instance path that the draws are keyed by (for example xrx.xseven),
    and tag makes the copies' names unique within one deck.
    """
    cell = cell.lower()
    if cell not in subckts:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    definitions = []
    devices = {}
    names = {}

    def copy(name, where):
        new_name = f"{name}_{tag}_{len(names)}"
        names[where] = new_name
        body = []
        for line in subckts[name].lines:
            words = line.split()
            letter = words[0][0].lower()
            device = f"{where}.{words[0].lower()}"
            if letter == "n":
                shift = threshold_shift(seed, device)
                devices[device] = shift
                body.append(f"{line} delvtrand={DELVTRAND_SIGN * shift:.6e}")
            elif letter == "x":
                index = instance_cell(words)
                child = words[index].lower()
                if child not in subckts:
                    raise NetlistError(f"{name}: {words[0]} instantiates unknown {child}")
                words[index] = copy(child, device)
                body.append(" ".join(words))
            else:
                body.append(line)
        definitions.append("\n".join([f".subckt {new_name} {' '.join(subckts[name].ports)}",
                                      *body, f".ends {new_name}"]))
        return new_name

    top = copy(cell, path.lower())
    return Copy(top, "\n\n".join(reversed(definitions)) + "\n", devices)


@dataclass
class Draw:
    path: Path                # file that defines every copy
    cells: dict               # instance name -> (cell, copy)


def write_draw(subckts, instances, seed, path):
    """Copies of a deck's instances under the lane's draw, written to path.

    instances maps a deck's instance name to its cell and the path of the lane's
    instance that it stands for, for example xseven: (khafe_slicer, xrx.xseven).
    """
    cells = {}
    texts = []
    for instance, (cell, where) in instances.items():
        copy = mismatched(subckts, cell, where, seed, where.lower().replace(".", "_"))
        cells[instance.lower()] = (cell.lower(), copy.name)
        texts.append(copy.text)
    path = Path(path)
    path.write_text("\n".join(texts))
    return Draw(path, cells)


def renamed_instances(lines, cells):
    """Deck lines with the cell of each named instance replaced by its copy.

    A named instance's continuation lines are joined to it. Every named instance
    must appear exactly once and instantiate the cell it is given with.
    """
    joined = []
    for line in lines:
        words = joined[-1].split() if joined else []
        if line.startswith("+") and words and words[0].lower() in cells:
            joined[-1] = joined[-1] + " " + line[1:].strip()
        else:
            joined.append(line)
    found = set()
    renamed = []
    for line in joined:
        words = line.split()
        name = words[0].lower() if words else ""
        if name in cells:
            cell, copy = cells[name]
            index = instance_cell(words)
            if index is None or words[index].lower() != cell:
                raise NetlistError(f"{words[0]} is not an instance of {cell}: {line}")
            if name in found:
                raise NetlistError(f"{words[0]} appears twice")
            found.add(name)
            words[index] = copy
            line = " ".join(words)
        renamed.append(line)
    missing = sorted(set(cells) - found)
    if missing:
        raise NetlistError(f"no instance {missing[0]} in the deck")
    return renamed


# ---------------------------------------------------------------------------
# Slicer mismatch bench
# ---------------------------------------------------------------------------

SEEDS           = tuple(range(1, 22))
PERIOD          = 125e-12     # 8 GHz slicer clock
CLOCK_EDGE      = 15e-12      # 10 to 90 %
FIRST_EDGE      = 20e-12      # the source clocks rest at their mean level until here
READ_DELAY      = 95e-12      # decision read after a falling source edge, in precharge
MAX_STEP        = 2e-12       # the lane's; at 4 ps ff stopped on time steps too small
UNTRIMMED_MV    = 128         # bisection bracket of the untrimmed trip point, +-
UNTRIMMED_STEPS = 6
TRIMMED_MV      = 16          # bisection bracket at the chosen trim code, +-
TRIMMED_STEPS   = 6
TRIM_BITS       = 6
TRIM_ZERO       = 32          # offset binary, the logic's start code
THRESHOLD_ZERO  = 32
# A Newton iteration on one unit costs about a third less a unit than on 21 units in
# one deck, so the bench runs a deck a unit. KLU lost the operating point of six single
# units at tt, where the default solver finds every one.
UNITS_PER_DECK  = 1
SOLVER          = "sparse"
SOLVERS         = ("klu", "sparse")

# Each slicer of khafe_rx by the instance paths of its slicer and DACs
SLICERS = {
    "even": {"slicer": "xrx.xseven", "trim": "xrx.xteven", "threshold": None},
    "odd":  {"slicer": "xrx.xsodd",  "trim": "xrx.xtodd",  "threshold": None},
    "mon":  {"slicer": "xrx.xsmon",  "trim": "xrx.xtmon",  "threshold": "xrx.xvth"},
}


@dataclass
class Unit:
    seed: int
    slicer: str


@dataclass
class Step:
    kind: str                 # untrimmed, search or trimmed
    segment: int              # transient from its own operating point
    cycle: int                # clock cycle of the segment whose decision is read


def bench_units(seeds=SEEDS):
    """One slicer a seed, taken in turn from the even, odd and monitor slicers."""
    kinds = list(SLICERS)
    return [Unit(seed, kinds[index % len(kinds)]) for index, seed in enumerate(seeds)]


def schedule(untrimmed_steps=UNTRIMMED_STEPS, search=True):
    """Decision steps in order.

    A trim code change kicks the DAC's fine bias, which then takes nanoseconds to
    recover, while the logic dwells 128 word clocks on every code. So each trim
    code gets a transient of its own from the operating point, where the bias is
    settled, and inputs alone change between the decisions of one transient. The
    search reads the start code and each trial code as the logic's offset
    calibration does. Its reading at the start code is the first step of the
    untrimmed bisection, and its verification reading is the first step of the
    trimmed bisection, both at zero input.
    """
    steps = [Step("untrimmed", 0, cycle) for cycle in range(untrimmed_steps)]
    if not search:
        return steps
    steps += [Step("search", segment, 0) for segment in range(1, TRIM_BITS)]
    steps += [Step("trimmed", TRIM_BITS, cycle) for cycle in range(TRIMMED_STEPS)]
    return steps


def read_time(cycle):
    return FIRST_EDGE + cycle * PERIOD + READ_DELAY


def clock_pwl(divide, cycles, vdd, rising_first):
    """Source clock at 8 GHz / divide that rests at its mean level until its first edge."""
    first, second = (1, 0) if rising_first else (0, 1)
    half = divide * [first] + divide * [second]
    bits = (half * (cycles // divide + 2))[: 2 * (cycles + 2)]
    return prbs.pwl_text(prbs.nrz_pwl(bits, PERIOD / 2, CLOCK_EDGE, 0.0, vdd,
                                      FIRST_EDGE, vdd / 2))


def unit_lines(index, unit, copies, deserialiser):
    """Netlist of one slicer with its DACs, sources and loads, nets suffixed u<index>."""
    u = f"u{index}"
    names = copies[(unit.seed, unit.slicer)]
    lines = [f"* unit {index}: seed {unit.seed}, {unit.slicer} slicer",
             f"Rck{u}    cks     ck0{u} {{50*rscale}}",
             f"Nckap{u}  cka{u}  ck0{u} vdd  vdd  pmos_lvt  nfin=2  l=20n",
             f"Nckan{u}  cka{u}  ck0{u} 0    0    nmos_lvt  nfin=2  l=20n",
             f"Nckbp{u}  ckb{u}  cka{u} vdd  vdd  pmos_lvt  nfin=3  l=20n",
             f"Nckbn{u}  ckb{u}  cka{u} 0    0    nmos_lvt  nfin=3  l=20n",
             f"Nckcp{u}  ck{u}   ckb{u} vdd  vdd  pmos_lvt  nfin=6  l=20n",
             f"Nckcn{u}  ck{u}   ckb{u} 0    0    nmos_lvt  nfin=6  l=20n",
             f"Xsum{u}   ap{u} an{u} vdd 0  khafe_sum",
             f"Vinp{u}   sp{u} ap{u}  dc 0",
             f"Vinn{u}   sn{u} an{u}  dc 0",
             f"Xslc{u}   sp{u} sn{u} ck{u} tp{u} tn{u} q{u} qb{u} vdd 0  {names['slicer']}",
             f"Xtrim{u}  ck{u} " + " ".join(f"b{bit}{u}" for bit in range(TRIM_BITS))
             + f" tp{u} tn{u} vdd 0  {names['trim']}"]
    for bit in range(TRIM_BITS):
        level = "{vdd}" if (TRIM_ZERO >> bit) & 1 else "0"
        lines.append(f"Vcode{bit}{u}  b{bit}{u} 0  dc {level}")
    if names["threshold"]:
        levels = ["vdd" if (THRESHOLD_ZERO >> bit) & 1 else "0" for bit in range(TRIM_BITS)]
        lines.append(f"Xvth{u}   ck{u} {' '.join(levels)} tp{u} tn{u} vdd 0  "
                     f"{names['threshold']}")
    if deserialiser:
        lines.append(f"Xdes{u}   q{u} ck4b clk2g o0{u} o1{u} o2{u} o3{u} vdd 0  khafe_deser")
    return lines


def control_lines(count, vdd, steps, seeded=False):
    """The .control block: the search runs between the stops of each transient.

    seeded sets each unit's code parameter, which its trim DAC's nodesets follow,
    before the circuit is reset for a new transient.
    """
    # one spare entry, because ngspice treats a vector of length 1 as a scalar
    size = count + 1
    lines = [".control",
             f"save {' '.join(f'v(qu{k})' for k in range(count))}",
             f"let vhalf = {vdd / 2:.6g}",
             f"let vsupply = {vdd:.6g}",
             f"let ulo = unitvec({size})*({-UNTRIMMED_MV * 1e-3:.6g})",
             f"let uhi = unitvec({size})*({UNTRIMMED_MV * 1e-3:.6g})",
             f"let tlo = unitvec({size})*({-TRIMMED_MV * 1e-3:.6g})",
             f"let thi = unitvec({size})*({TRIMMED_MV * 1e-3:.6g})",
             f"let code = unitvec({size})*{TRIM_ZERO}",
             f"let x = unitvec({size})*0",
             f"let d = unitvec({size})*0"]

    def loop(body):
        return ["let k = 0", f"while k lt {count}", *[f"  {line}" for line in body],
                "  let k = k + 1", "end"]

    apply_inputs = loop(["let half = x[k]/2", "let minus = -x[k]/2",
                         "alter vinpu$&k dc = $&half", "alter vinnu$&k dc = $&minus"])
    code_body = ["let c = code[k]"]
    for bit in range(TRIM_BITS):
        code_body += [f"let level = (floor(c/{2**bit}) - 2*floor(c/{2**(bit + 1)}))*vsupply",
                      f"alter vcode{bit}u$&k dc = $&level"]
    apply_code = loop(code_body)
    read = loop(["let qv = v(qu$&k)", "let d[k] = qv[length(qv)-1] gt vhalf"])

    position = TRIM_BITS
    for index, step in enumerate(steps):
        following = steps[index + 1] if index + 1 < len(steps) else None
        first = index == 0 or steps[index - 1].segment != step.segment
        last = following is None or following.segment != step.segment
        end_time = max(read_time(entry.cycle) for entry in steps
                       if entry.segment == step.segment)
        lines += [f"* step {index}: {step.kind}, segment {step.segment}, cycle {step.cycle}",
                  "delete all"]
        if first and index > 0:
            # a second transient after stops needs a reset, which drops every alter
            lines.append("destroy all")
            if seeded:
                lines += loop(["let c = code[k]", "alterparam codeu$&k = $&c"])
            lines += ["reset", *apply_inputs, *apply_code]
        if not last:
            lines.append(f"stop when time > {read_time(step.cycle):.6e}")
        if first:
            lines.append(f"tran 0.5p {end_time:.6e} 0 {MAX_STEP:.1e}")
        else:
            lines.append("resume")
        lines += read
        if last:
            lines += ["let tend = time[length(time)-1]",
                      f'echo "mismatch_segment {step.segment} ended at $&tend"']
        if step.kind == "untrimmed":
            if index == 0:
                lines.append("let start = d")
            lines += ["let uhi = d*x + (1-d)*uhi", "let ulo = d*ulo + (1-d)*x"]
            if following is None:
                pass
            elif following.kind == "untrimmed":
                lines += ["let x = (ulo + uhi)/2", *apply_inputs]
            else:
                # the first bisection step, at zero input and code 32, is also the
                # search's first decision
                position -= 1
                lines += [f"let code = code - (1-start)*{2**position}",
                          f"let code = code + {2**(position - 1)}",
                          f"let x = unitvec({size})*0", *apply_inputs, *apply_code]
        elif step.kind == "search":
            # the trial bit stays while the slicer reads ones, because a higher
            # code raises the trip point
            position -= 1
            lines.append(f"let code = code - (1-d)*{2**position}")
            if position > 0:
                lines.append(f"let code = code + {2**(position - 1)}")
            lines += apply_code
        else:
            lines += ["let thi = d*x + (1-d)*thi", "let tlo = d*tlo + (1-d)*x"]
            if following is not None:
                lines += ["let x = (tlo + thi)/2", *apply_inputs]
    lines += loop(["let ru = 1000*(ulo[k] + uhi[k])/2", "let rc = code[k]",
                   "let rt = 1000*(tlo[k] + thi[k])/2",
                   'echo "mismatch_unit $&k untrimmed_mv $&ru code $&rc trimmed_mv $&rt"'])
    lines += ['echo "mismatch_done"', ".endc"]
    return lines


def deck_body(header, netlist, copies_file, units, copies, vdd, steps, deserialisers):
    """Title, sources and units of a bench deck, without starts, options or control."""
    cycles = max(step.cycle for step in steps) + 2
    lines = ["khafe slicer mismatch bench: seeded threshold draws and the trim search",
             f".include {header}",
             f".include {netlist}",
             f".include {copies_file}",
             "",
             "Vdd    vdd   0  {vdd}",
             "",
             "* 8 GHz slicer clock, and the deserialisers' 4 and 2 GHz clocks, 50 ohm each",
             "* Three inverters bring the slicer clock to each unit, so the mean level of the",
             "* source holds the slicers in precharge at the operating point, and its first",
             "* edge, falling, starts the first decision. An even chain leaves every slicer",
             "* regenerating there, and at some trim codes no operating point is found.",
             "* every unit has a 50 ohm source resistor of its own",
             f"Vck    cks   0  PWL({clock_pwl(1, cycles, vdd, False)})"]
    if deserialisers:
        lines += [f"Vck4   ck4s  0  PWL({clock_pwl(2, cycles, vdd, False)})",
                  "Rck4   ck4s  ck4b   {50*rscale}",
                  f"Vck2   ck2s  0  PWL({clock_pwl(4, cycles, vdd, False)})",
                  "Rck2   ck2s  clk2g  {50*rscale}"]
    lines.append("")
    for index, unit in enumerate(units):
        lines += unit_lines(index, unit, copies, deserialisers) + [""]
    return lines


def latch_nodesets(count, deserialisers):
    # Every slicer's latch starts the operating point holding a 0, as in the DAC
    # bench; without it the search for a point failed at tt with 21 units.
    lines = [".nodeset " + " ".join(f"v(qu{index})=0 v(qbu{index})={{vdd}}"
                                    for index in range(count))]
    # Each deserialiser starts holding 0 in every flip-flop. Its clocks rest at their
    # mean level, where every transmission gate is half on, and without a start the
    # operating point of three units failed at tt.
    if deserialisers:
        lines += [".nodeset " + " ".join(deserialiser_nodesets(f"xdesu{index}", f"u{index}"))
                  for index in range(count)]
    return lines


def deck_options(solver, newton_first=False):
    # A 1 Gohm shunt on every node lets KLU converge where an off DAC switch leaves a
    # node between two open devices, and draws under 1 nA. With KLU alone the operating
    # point of 21 units at code 32 failed, and on one unit a deck KLU lost operating
    # points that the default solver finds. From the latch starts alone the first plain
    # Newton try always failed, so it is skipped there.
    if solver not in SOLVERS:
        raise ValueError(f"solver must be one of {', '.join(SOLVERS)}, not {solver!r}")
    options = "klu " if solver == "klu" else ""
    return f".options {options}chgtol=1e-16 rshunt=1e9" + ("" if newton_first else " noopiter")


def bench_deck(header, netlist, copies_file, units, copies, vdd, steps, deserialisers=True,
               solver="klu", start=None, biases=None):
    """The bench deck; with start, every operating point begins at that solution.

    start holds the node voltages of the units' operating point at the start code
    and biases the bias net of each trim DAC bit (trim_biases).
    """
    lines = deck_body(header, netlist, copies_file, units, copies, vdd, steps, deserialisers)
    if start is None:
        lines += latch_nodesets(len(units), deserialisers)
    else:
        lines += start_nodesets(start, len(units), biases, source_nodes(lines))
    lines += [deck_options(solver, newton_first=start is not None),
              *control_lines(len(units), vdd, steps, seeded=start is not None), ".end"]
    return "\n".join(lines) + "\n"


def op_deck(header, netlist, copies_file, units, copies, vdd, steps, deserialisers, solver,
            values_file):
    """A deck that solves the bench's first operating point and prints every node voltage."""
    lines = deck_body(header, netlist, copies_file, units, copies, vdd, steps, deserialisers)
    lines += latch_nodesets(len(units), deserialisers)
    lines += [deck_options(solver), ".control", "op", f"print all > {values_file}", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Operating point starts
# ---------------------------------------------------------------------------

# Each transient's operating point is found by Newton iteration from the one that
# gmin stepping solves at the start code, which cost about 500 iterations a code and
# 40 % of a unit's run. Newton failed when the trim DAC's code inverters and switch
# nodes started at their start-code levels, so their nodesets follow the unit's code
# parameter and take the levels that nodes of the same DAC hold in the same switch
# state at code 32. Newton then converges in under ten iterations to the point that
# gmin stepping finds, within the solver's tolerance.
TRIM_SWITCH_NODES = re.compile(r"^(gp|gn|sp|sn)(\d)$|^nb(\d)$")


def read_op_values(text):
    """Node voltages from ngspice's print all of an operating point, less branch and
    device-internal quantities."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2 or not parts[0].strip():
            raise ValueError(f"operating point line not understood: {line.strip()}")
        name = parts[0].strip().lower()
        try:
            value = float(parts[1])
        except ValueError as error:
            raise ValueError(f"operating point line not understood: {line.strip()}") from error
        if not math.isfinite(value):
            raise ValueError(f"operating point value not finite: {line.strip()}")
        if "#" not in name:
            values[name] = value
    if not values:
        raise ValueError("no node voltage in the operating point")
    return values


def trim_biases(subckts):
    """Bias net of each magnitude bit of khafe_dac, from the source of its p-side sign pass."""
    if "khafe_dac" not in subckts:
        raise NetlistError("no subcircuit khafe_dac in the netlist")
    passes = {line.split()[0].lower(): line.lower().split()
              for line in subckts["khafe_dac"].lines}
    biases = []
    for bit in range(TRIM_BITS - 1):
        words = passes.get(f"npsb{bit}")
        if words is None or words[2] != "b5":
            raise NetlistError(f"khafe_dac has no sign pass npsb{bit} switched by b5")
        biases.append(words[3])
    return biases


def source_nodes(lines):
    """Nodes at a terminal of an independent voltage source of the deck lines."""
    nodes = set()
    for line in lines:
        words = line.lower().split()
        if words and words[0].startswith("v"):
            nodes.update(words[1:3])
    return nodes - {"0"}


def start_nodesets(values, count, biases, sources):
    """Nodesets from the operating point at the start code, those of each trim DAC's
    code inverters and switch nodes following its unit's code parameter."""
    if TRIM_ZERO not in (31, 32):
        raise ValueError("the trim DAC starts are taken at code 31 or 32, where every "
                         "mirror gate is off")
    lines = []
    trims = {f"xtrimu{index}." for index in range(count)}
    for node, value in sorted(values.items()):
        prefix = node[:node.index(".") + 1] if "." in node else ""
        if node in sources or (prefix in trims and TRIM_SWITCH_NODES.match(node[len(prefix):])):
            continue
        lines.append(f".nodeset v({node})={value:.7g}")
    for index in range(count):
        lines += trim_nodesets(values, index, biases)
    return lines


def trim_nodesets(values, index, biases):
    """Parameters of unit index's trim code and its DAC's code-dependent nodesets."""
    trim, u = f"xtrimu{index}", f"u{index}"

    def level(node):
        name = f"{trim}.{node}"
        if name not in values:
            raise NetlistError(f"no node {name} in the operating point")
        return values[name]

    inverters = [level(f"nb{bit}") for bit in range(TRIM_BITS)]
    high, low = max(inverters), min(inverters)
    lines = [f".param code{u}={TRIM_ZERO}"]
    lines += [f".param tb{bit}{u}={{floor(code{u}/{2**bit}) - 2*floor(code{u}/{2**(bit + 1)})}}"
              for bit in range(TRIM_BITS)]
    sign = f"tb{TRIM_BITS - 1}{u}"
    for bit in range(TRIM_BITS):
        lines.append(f".nodeset v({trim}.nb{bit})={{tb{bit}{u} > 0.5 ? {low:.7g} : {high:.7g}}}")
    for bit, bias_net in enumerate(biases):
        bias = level(bias_net)
        gate_off = max(level(f"gp{bit}"), level(f"gn{bit}"))
        between = max(level(f"sp{bit}"), level(f"sn{bit}"))
        # a side is on with the sign (b5 for p, its inverse for n) and then takes
        # its bit (b for p, the inverse for n)
        for side, on_sign, on_bit in (("p", sign, f"tb{bit}{u}"),
                                      ("n", f"(1 - {sign})", f"(1 - tb{bit}{u})")):
            lines.append(f".nodeset v({trim}.g{side}{bit})="
                         f"{{{on_sign}*{on_bit} > 0.5 ? {bias:.7g} : {gate_off:.7g}}}")
            lines.append(f".nodeset v({trim}.s{side}{bit})="
                         f"{{(1 - {on_sign})*{on_bit} > 0.5 ? {between:.7g} : {bias:.7g}}}")
    return lines


def deserialiser_start():
    """Internal node levels of khafe_deser holding 0 in every flip-flop."""
    levels = {}
    for flop in "abcdefghi":
        for node, level in (("m1", "0"), ("m2", "{vdd}"), ("mf", "0"), ("s1", "{vdd}"),
                            ("sf", "{vdd}")):
            levels[f"f{flop}{node}"] = level
    levels.update({node: "0" for node in ("a1", "a2", "a3", "e1", "l1")})
    return levels


def deserialiser_nodesets(instance, suffix):
    """Node voltages of a khafe_deser instance holding 0 in every flip-flop."""
    values = [f"v({instance}.{node})={level}" for node, level in deserialiser_start().items()]
    values += [f"v(o{bit}{suffix})=0" for bit in range(4)]
    return values


def subckt_nets(subckt):
    """Every net of a subcircuit: its ports and the nodes of its elements."""
    nets = set(subckt.ports)
    for line in subckt.lines:
        words = line.lower().split()
        letter = words[0][0]
        if letter in "ne":
            nets.update(words[1:5])
        elif letter == "x":
            nets.update(words[1:instance_cell(words)])
        else:
            nets.update(words[1:3])
    return nets


def check_deserialiser_start(subckts):
    """The start levels must name nets of khafe_deser, so a renamed node fails the bench."""
    if "khafe_deser" not in subckts:
        raise NetlistError("no subcircuit khafe_deser in the netlist")
    missing = sorted(set(deserialiser_start()) - subckt_nets(subckts["khafe_deser"]))
    if missing:
        raise NetlistError(f"khafe_deser has no node {', '.join(missing)} for its start levels")


def unit_copies(subckts, units):
    """Mismatched copies of every unit's slicer and DACs, keyed by (seed, slicer)."""
    copies, texts = {}, []
    for unit in units:
        paths = SLICERS[unit.slicer]
        names = {}
        for role, cell in (("slicer", "khafe_slicer"), ("trim", "khafe_dac"),
                           ("threshold", "khafe_vth")):
            if paths[role] is None:
                names[role] = None
                continue
            copy = mismatched(subckts, cell, paths[role], unit.seed,
                              f"s{unit.seed}{unit.slicer}")
            names[role] = copy.name
            texts.append(copy.text)
        copies[(unit.seed, unit.slicer)] = names
    return copies, "\n".join(texts)


# ---------------------------------------------------------------------------
# Run and results
# ---------------------------------------------------------------------------

UNIT_LINE    = re.compile(r"^mismatch_unit (\S+) untrimmed_mv (\S+) code (\S+) trimmed_mv (\S+)$")
SEGMENT_LINE = re.compile(r"^mismatch_segment (\d+) ended at (\S+)$")
# Each stop prints a pause from doAnalyses; the first one of a run is worded as a
# convergence failure by ngspice 45, although the transient goes on unharmed.
PAUSE_LINES = ("doAnalyses: pause requested",
               "doAnalyses: Too many iterations without convergence")


@dataclass
class Result:
    unit: Unit
    untrimmed_mv: float
    code: int
    trimmed_mv: float


def check_log(text, steps):
    """The log less the pauses of its stops must show no failure, and every transient its end."""
    lines = [line.strip() for line in text.splitlines()]
    kept, met = [], 0
    for number, line in enumerate(lines):
        if "condition met: stop" in line:
            met += 1
            continue
        if line in PAUSE_LINES or line.endswith("simulation interrupted"):
            if any("condition met: stop" in entry for entry in lines[max(0, number - 3):number]):
                continue
        kept.append(line)
    unknown = [line for line in kept if "nodeset on non-existent node" in line.lower()]
    if unknown:
        raise spice.SpiceError(f"mismatch run: {unknown[0]}")
    problem = spice.log_problem("\n".join(kept))
    if problem is not None:
        raise spice.SpiceError(f"mismatch run failed: {problem}")

    segments = sorted({step.segment for step in steps})
    stops = len(steps) - len(segments)
    if met != stops:
        raise spice.SpiceError(f"mismatch run stopped {met} times, {stops} expected")
    ends = {}
    for line in lines:
        match = SEGMENT_LINE.match(line)
        if match:
            ends[int(match.group(1))] = float(match.group(2))
    for segment in segments:
        wanted = max(read_time(step.cycle) for step in steps if step.segment == segment)
        if segment not in ends:
            raise spice.SpiceError(f"mismatch run: transient {segment} has no end")
        if ends[segment] < wanted * (1 - 1e-6):
            raise spice.SpiceError(f"mismatch run: transient {segment} ended at "
                                   f"{ends[segment]:g} s, before {wanted:g} s")
    if "mismatch_done" not in lines:
        raise spice.SpiceError("mismatch run has no end line")


def parse_results(text, units):
    """Untrimmed offset, chosen code and trimmed offset of every unit, from the log."""
    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.startswith("mismatch_unit"):
            continue
        match = UNIT_LINE.match(stripped)
        if not match:
            raise ValueError(f"result line not understood: {stripped}")
        try:
            index = int(match.group(1))
        except ValueError as error:
            raise ValueError(f"result line not understood: {stripped}") from error
        if index in found or not 0 <= index < len(units):
            raise ValueError(f"unit {index} is repeated or unknown")
        try:
            untrimmed, code, trimmed = (float(match.group(k)) for k in (2, 3, 4))
        except ValueError as error:
            raise ValueError(f"result line not understood: {stripped}") from error
        if not all(math.isfinite(value) for value in (untrimmed, code, trimmed)):
            raise ValueError(f"result line not finite: {stripped}")
        if code != int(code) or not 0 <= code < 2**TRIM_BITS:
            raise ValueError(f"unit {index}: trim code {code} out of range")
        found[index] = Result(units[index], untrimmed, int(code), trimmed)
    missing = [index for index in range(len(units)) if index not in found]
    if missing:
        raise ValueError(f"no result for units {missing}")
    return [found[index] for index in range(len(units))]


def bracket_edge(value_mv, half_range_mv, steps):
    """True when a bisection ended in its outermost interval, so the trip point may lie beyond."""
    return abs(value_mv) >= half_range_mv * (1 - 2.0 ** (1 - steps))


def summary(results):
    """Figures of the bench from every unit's result."""
    if not results:
        raise ValueError("no mismatch results")
    notes = []
    trimmed, untrimmed = [], []
    for result in results:
        name = f"seed {result.unit.seed} {result.unit.slicer}"
        value = abs(result.trimmed_mv)
        if bracket_edge(result.trimmed_mv, TRIMMED_MV, TRIMMED_STEPS):
            value = max(value, TRIMMED_MV)
            notes.append(f"{name}: trimmed trip point at or beyond {TRIMMED_MV} mV")
        trimmed.append(value)
        if bracket_edge(result.untrimmed_mv, UNTRIMMED_MV, UNTRIMMED_STEPS):
            notes.append(f"{name}: untrimmed trip point at or beyond {UNTRIMMED_MV} mV")
        untrimmed.append(result.untrimmed_mv)
    worst = max(range(len(results)), key=lambda index: trimmed[index])
    mean = sum(untrimmed) / len(untrimmed)
    sigma = (math.sqrt(sum((value - mean) ** 2 for value in untrimmed) / (len(untrimmed) - 1))
             if len(untrimmed) > 1 else 0.0)
    figures = {
        "offset_trimmed_mv": trimmed[worst],
        "samples": len({result.unit.seed for result in results}),
        "offset_untrimmed_sigma_mv": sigma,
        "offset_untrimmed_worst_mv": max(abs(value) for value in untrimmed),
    }
    for kind in SLICERS:
        values = [trimmed[index] for index, result in enumerate(results)
                  if result.unit.slicer == kind]
        if values:
            figures[f"offset_trimmed_{kind}_mv"] = max(values)
    notes.insert(0, f"worst trimmed offset: seed {results[worst].unit.seed} "
                    f"{results[worst].unit.slicer}, code {results[worst].code}, "
                    f"{results[worst].trimmed_mv:+.3f} mV")
    return figures, notes


def deck_groups(units, per_deck=None):
    """The units in decks of at most per_deck, in order, each with its file suffix.

    With per_deck None every unit goes in one deck, whose files keep the plain names.
    """
    units = list(units)
    if not units:
        raise ValueError("no units to simulate")
    if per_deck is None:
        return [("", units)]
    if not isinstance(per_deck, int) or per_deck < 1:
        raise ValueError(f"units per deck must be a positive integer, not {per_deck!r}")
    return [(f"_{start // per_deck:02d}", units[start:start + per_deck])
            for start in range(0, len(units), per_deck)]


def run_ngspice(folder, deck, which):
    """Run ngspice on a deck in folder; the log with stderr, after a zero exit code."""
    log = folder / f"{Path(deck).stem}.log"
    if log.exists():
        log.unlink()
    try:
        finished = subprocess.run(["ngspice", "-b", Path(deck).name, "-o", log.name],
                                  cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                                  text=True)
    except FileNotFoundError as error:
        raise spice.SpiceError("ngspice is not on PATH") from error
    if not log.is_file():
        raise spice.SpiceError(f"{Path(deck).name} ({which}): ngspice wrote no log: "
                               f"{finished.stderr.strip()}")
    text = log.read_text(errors="replace") + "\n" + finished.stderr
    if finished.returncode != 0:
        raise spice.SpiceError(f"{Path(deck).name} ({which}): ngspice exit code "
                               f"{finished.returncode}\n{spice.tail(text)}")
    return text


def start_point(header, netlist, folder, suffix, copies_file, units, copies, vdd, steps,
                deserialisers, solver, which):
    """Node voltages of the units' operating point at the start code, by gmin stepping."""
    values_file = folder / f"slicer_mismatch{suffix}_op.txt"
    if values_file.exists():
        values_file.unlink()
    deck = folder / f"slicer_mismatch{suffix}_op.sp"
    deck.write_text(op_deck(header, netlist, copies_file, units, copies, vdd, steps,
                            deserialisers, solver, values_file.name))
    text = run_ngspice(folder, deck, which)
    problem = spice.log_problem(text)
    if problem is not None:
        raise spice.SpiceError(f"{deck.name} ({which}): operating point failed: {problem}")
    if not values_file.is_file():
        raise spice.SpiceError(f"{deck.name} ({which}): no node voltages written")
    try:
        return read_op_values(values_file.read_text(errors="replace"))
    except ValueError as error:
        raise ValueError(f"{values_file.name} ({which}): {error}") from error


def run_deck(header, netlist, folder, suffix, subckts, units, vdd, steps, deserialisers,
             solver, seeded=False):
    """Write and run one deck of the bench; its units' results in order.

    seeded first solves the operating point at the start code in a deck of its own,
    and every transient of the bench deck starts its Newton iteration there.
    """
    copies, text = unit_copies(subckts, units)
    copies_file = folder / f"mismatched{suffix}.sp"
    copies_file.write_text(text)
    which = ", ".join(f"seed {unit.seed} {unit.slicer}" for unit in units)
    start = biases = None
    if seeded:
        biases = trim_biases(subckts)
        start = start_point(header, netlist, folder, suffix, copies_file, units, copies, vdd,
                            steps, deserialisers, solver, which)
    deck = folder / f"slicer_mismatch{suffix}.sp"
    deck.write_text(bench_deck(header, netlist, copies_file, units, copies, vdd, steps,
                               deserialisers, solver, start, biases))
    text = run_ngspice(folder, deck, which)
    try:
        check_log(text, steps)
        return parse_results(text, units)
    except (spice.SpiceError, ValueError) as error:
        raise type(error)(f"{deck.name} ({which}): {error}") from error


def run_units(header, netlist, folder, vdd, units, untrimmed_steps=UNTRIMMED_STEPS,
              deserialisers=True, solver="klu", search=True, per_deck=None, seeded=False):
    """Write and run the bench decks for the units; their results in order.

    Every slicer drives its deserialiser as in khafe_rx. Leaving them out
    (tests only) saves about 60 % of the run. Without the search only the
    untrimmed bisection runs, and no result's code or trimmed offset is measured.
    per_deck splits the units over decks run one after another; None keeps them
    in one deck. seeded starts every operating point from the one at the start code.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    groups = deck_groups(units, per_deck)
    subckts = read_subckts([netlist])
    if deserialisers:
        check_deserialiser_start(subckts)
    steps = schedule(untrimmed_steps, search)
    results = []
    for suffix, group in groups:
        results += run_deck(header, netlist, folder, suffix, subckts, group, vdd, steps,
                            deserialisers, solver, seeded)
    return results


def cpu_minutes():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(use.ru_utime + use.ru_stime for use in used) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description="Khafe slicer mismatch bench")
    parser.add_argument("--seeds", type=int, default=len(SEEDS),
                        help="the first seeds only (design runs)")
    args = parser.parse_args(argv)
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"{', '.join(missing)} must be set", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"]) / "mismatch"
    try:
        results = run_units(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder,
                            float(os.environ["SIGNOFF_VDD"]), bench_units(SEEDS[:args.seeds]),
                            solver=SOLVER, per_deck=UNITS_PER_DECK, seeded=True)
        figures, notes = summary(results)
    except (spice.SpiceError, NetlistError, ValueError) as error:
        print(f"slicer mismatch bench failed: {error}", file=sys.stderr)
        return 1

    print(f"threshold offset sigma {SIGMA_VT * 1e3:g} mV on every transistor, seeds "
          f"{SEEDS[0]} to {SEEDS[args.seeds - 1]}, each slicer loaded by its deserialiser")
    for result in results:
        print(f"seed {result.unit.seed:3d} {result.unit.slicer:4s}  untrimmed "
              f"{result.untrimmed_mv:+8.3f} mV  code {result.code:2d}  trimmed "
              f"{result.trimmed_mv:+7.3f} mV")
    for note in notes:
        print(f"note: {note}")
    figures["cpu_minutes"] = cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

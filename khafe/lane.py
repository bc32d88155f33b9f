# ---------------------------------------------------------------------------
# lane.py    whole-lane transistor bench: PRBS through pads and channel
# ---------------------------------------------------------------------------

import argparse
import json
import os
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from khafe import compare, energy, eye, linetiming, mismatch, prbs, progress, spice, waves

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Bench conditions
# ---------------------------------------------------------------------------

BIT_RATE     = 16e9
UI           = 1.0 / BIT_RATE
TX_SWING     = 0.8            # V per side open circuit, 1.6 V differential
TX_COMMON    = 0.35           # V, removed by the AC coupling
TX_RISE      = 15e-12         # 10 to 90 %
TX_START     = 12 * UI        # idle at mid level until here, so the op sets the coupling caps
CLK_SWING    = 0.4            # V per side
CLK_COMMON   = 0.35
CLK_BASE     = 20e-12         # first rising edge of ckp at clock phase 0
RESET_END    = 0.4e-9         # divider reset released by the bench
SETTLE_BITS  = 24             # bits left out of the eye and the compare at the start
MAX_LEAD     = 16             # received bits that may precede the first sent bit
BITS         = 300            # bits sent; the first 24 settle and about 274 are compared
MONITOR_LATENCY = 1           # words by which a retimed monitor word trails its data word
MAX_STEP     = 2e-12         # about half the CPU of 1 ps
MISMATCH_SEED = 1            # threshold draw on every transistor of the receive slice
PHASE_ENV    = "SIGNOFF_CLOCK_PHASE"
LOGIC_LOAD   = ROOT / "flow" / "khafe_logic_load.sp"   # written by flow/portload.py


def load_ports(path=LOGIC_LOAD):
    """Signal ports of the logic's load subcircuit, in its own order, supplies left out."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "khafe_logic_load"]:
            if words[-2:] != ["vdd", "vss"]:
                raise ValueError(f"{path}: khafe_logic_load does not end in vdd vss")
            return words[2:-2]
    raise ValueError(f"{path}: no subcircuit khafe_logic_load")


LOGIC_PORTS  = load_ports()


def clock_delay(environ=os.environ):
    """First rising edge of ckp, CLK_BASE moved later by the clock phase in UI.

    The phase is the corner parameter clock_phase (signoff sets it in the environment).
    The model takes its sampling instants from this edge, so it is read here alone.
    """
    text = environ.get(PHASE_ENV)
    if text is None:
        return CLK_BASE
    try:
        phase = float(text)
    except ValueError:
        raise ValueError(f"{PHASE_ENV}={text!r} is not a number") from None
    if not 0 <= phase < 2:
        raise ValueError(f"{PHASE_ENV}={text!r} must lie in 0 to 2 UI (one clock period)")
    return CLK_BASE + phase * UI


CLK_DELAY    = clock_delay()


@dataclass
class Codes:
    dly: int
    taps: list                  # five (code, sign) pairs, tap 0 first
    trim_even: int
    trim_odd: int
    trim_mon: int
    vth: int
    phase_data: int
    phase_mon: int
    sel_data: int = 0
    sel_mon: int = 0
    skew: int = 32              # data skew trim; 32 is its reset code
    source: str = ""

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        codes = cls(dly=data["dly"], taps=[tuple(t) for t in data["taps"]],
                    trim_even=data["trim_even"], trim_odd=data["trim_odd"],
                    trim_mon=data["trim_mon"], vth=data["vth"],
                    phase_data=data["phase_data"], phase_mon=data["phase_mon"],
                    sel_data=data.get("sel_data", 0), sel_mon=data.get("sel_mon", 0),
                    skew=data.get("skew", 32), source=str(path))
        codes.check()
        return codes

    def check(self):
        if len(self.taps) != 5:
            raise ValueError("five taps expected")
        for code, sign in self.taps:
            if not 0 <= code <= 31 or sign not in (0, 1):
                raise ValueError(f"bad tap code {code}, sign {sign}")
        if not 0 <= self.dly <= 31:
            raise ValueError(f"bad delay code {self.dly}")
        for name in ("trim_even", "trim_odd", "trim_mon", "vth", "phase_data", "phase_mon",
                     "skew"):
            if not 0 <= getattr(self, name) <= 63:
                raise ValueError(f"bad {name} code {getattr(self, name)}")
        for name in ("sel_data", "sel_mon"):
            if getattr(self, name) not in (0, 1):
                raise ValueError(f"bad {name} {getattr(self, name)}")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def code_sources(prefix, value, width):
    """Static CMOS levels for one code, LSB first."""
    return [f"V{prefix}{bit} {prefix}{bit} 0 {{{'vdd' if (value >> bit) & 1 else '0'}}}"
            for bit in range(width)]


def code_lines(codes):
    lines = []
    lines += code_sources("dly", codes.dly, 5)
    for tap, (code, sign) in enumerate(codes.taps):
        lines += code_sources(f"t{tap}c", code, 5)
        lines.append(f"Vt{tap}s t{tap}s 0 {{{'vdd' if sign else '0'}}}")
    lines += code_sources("te", codes.trim_even, 6)
    lines += code_sources("to", codes.trim_odd, 6)
    lines += code_sources("tm", codes.trim_mon, 6)
    lines += code_sources("th", codes.vth, 6)
    lines += code_sources("pd", codes.phase_data, 6)
    lines.append(f"Vpds pds 0 {{{'vdd' if codes.sel_data else '0'}}}")
    lines += code_sources("sk", codes.skew, 6)
    lines += code_sources("pm", codes.phase_mon, 6)
    lines.append(f"Vpms pms 0 {{{'vdd' if codes.sel_mon else '0'}}}")
    return lines


def rx_ports():
    ports = ["inp", "inn", "ckp", "ckn", "rst"]
    ports += [f"dly{b}" for b in range(5)]
    for tap in range(5):
        ports += [f"t{tap}c{b}" for b in range(5)] + [f"t{tap}s"]
    for prefix in ("te", "to", "tm", "th"):
        ports += [f"{prefix}{b}" for b in range(6)]
    ports += [f"pd{b}" for b in range(6)] + ["pds"] + [f"sk{b}" for b in range(6)]
    ports += [f"pm{b}" for b in range(6)] + ["pms"]
    ports += [f"d{k}" for k in range(8)] + [f"m{k}" for k in range(4)] + ["clk2g", "vddrx", "0"]
    return ports


# Supply groups of khafe_rx for the energy by block; every instance is in one
SUPPLY_GROUPS = {
    "ffe":     ("xterm", "xffe"),
    "slicers": ("xseven", "xsodd", "xsmon", "xsmonx", "xteven", "xtodd", "xtmon", "xvth"),
    "clocks":  ("xckrx", "xpdata", "xpmon", "xrsync", "xdiv4", "xdiv2", "xmdiv4", "xmdiv2",
                "xdiv4x", "xmdiv4x"),
    "deser":   ("xdeven", "xdodd", "xdmon", "xretime"),
}
# 1 mohm sense resistors, because 0 V sources in the supply left KLU without an
# operating point at tt; 10 mA drops 10 uV across one
SENSE_OHM = 1e-3
GROUP_CURRENTS = [f"@r.xrx.rsup_{group}[i]" for group in SUPPLY_GROUPS]

SAVED = (["v(xrx.sp)", "v(xrx.sn)", "v(xrx.ckd)", "v(xrx.ckdb)", "v(xrx.ckm)", "v(clk2g)",
          "v(xrx.ck)", "v(xrx.qe)", "v(xrx.qo)", "v(xrx.qm)",
          "v(inp)", "v(inn)", "i(vddrx)"]
         + [f"v(d{k})" for k in range(8)] + [f"v(m{k})" for k in range(4)] + GROUP_CURRENTS)


def clock_pwl(stop_time):
    """Half-rate clock pair that rests at its mean level until its first edge.

    A clock that starts at an extreme charges the receiver's coupling capacitors
    away from their mean, and its duty cycle is wrong until they settle.
    """
    cycles = int(np.ceil((stop_time - CLK_DELAY) / (2 * UI))) + 1
    toggles = np.tile([1, 0], cycles).astype(np.uint8)
    low, high = CLK_COMMON - CLK_SWING / 2, CLK_COMMON + CLK_SWING / 2
    positive = prbs.nrz_pwl(toggles, UI, TX_RISE, low, high, CLK_DELAY, CLK_COMMON)
    negative = prbs.nrz_pwl(1 - toggles, UI, TX_RISE, low, high, CLK_DELAY, CLK_COMMON)
    return prbs.pwl_text(positive), prbs.pwl_text(negative)


def mismatched_rx(netlist, folder, seed):
    """The receive slice with the seed's draw on every transistor, written to folder.

    Returns the file and the name of its top subcircuit.
    """
    subckts = mismatch.read_subckts([netlist, ROOT / "circuits" / "khafe_ffe.sp",
                                     ROOT / "circuits" / "khafe_rx.sp"])
    copy = mismatch.mismatched(subckts, "khafe_rx", "xrx", seed, "lane")
    path = Path(folder) / "khafe_rx_mismatch.sp"
    path.write_text(supply_groups(copy.text, copy.name))
    return path, copy.name


def supply_groups(text, top):
    """The receive slice's text with each block group's supply behind a sense resistor.

    The bench's copy alone carries the resistors (rsup_GROUP, from vdd to
    vdd_GROUP), so the product netlist stays as it is.
    """
    lines = text.splitlines()
    group_of = {name: group for group, names in SUPPLY_GROUPS.items() for name in names}
    start = next((k for k, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", top]), None)
    if start is None:
        raise mismatch.NetlistError(f"no subcircuit {top} in the receive slice's copy")
    end = next(k for k in range(start, len(lines)) if lines[k].split()[:1] == [".ends"])
    seen = set()
    for k in range(start + 1, end):
        words = lines[k].split()
        if not words or words[0][0].lower() != "x":
            continue
        name = words[0].lower()
        if name not in group_of:
            raise mismatch.NetlistError(f"{top}: {words[0]} is in no supply group")
        if len(words) < 4 or words[-3] != "vdd" or words[-2] != "vss":
            raise mismatch.NetlistError(f"{top}: {words[0]} does not end in vdd vss")
        words[-3] = f"vdd_{group_of[name]}"
        lines[k] = " ".join(words)
        seen.add(name)
    missing = sorted(set(group_of) - seen)
    if missing:
        raise mismatch.NetlistError(f"{top}: no instance {', '.join(missing)}")
    sources = [f"Rsup_{group} vdd vdd_{group} {SENSE_OHM:g}" for group in SUPPLY_GROUPS]
    return "\n".join(lines[:end] + sources + lines[end:]) + "\n"


def build_deck(header, netlist, codes, bits, stop_time, data_file, max_step=MAX_STEP,
               receiver=None):
    """The lane deck; receiver is (file, subcircuit) of a mismatched receive slice."""
    vdd_line = "Vddrx vddrx 0 {vdd}"
    extra = [f".include {receiver[0]}"] if receiver else []
    cell = receiver[1] if receiver else "khafe_rx"
    pwl_p = prbs.pwl_text(prbs.nrz_pwl(bits, UI, TX_RISE, TX_COMMON - TX_SWING / 2,
                                       TX_COMMON + TX_SWING / 2, TX_START, TX_COMMON))
    pwl_n = prbs.pwl_text(prbs.nrz_pwl(1 - bits, UI, TX_RISE, TX_COMMON - TX_SWING / 2,
                                       TX_COMMON + TX_SWING / 2, TX_START, TX_COMMON))
    clock_p, clock_n = clock_pwl(stop_time)
    lines = [
        "* khafe lane: PRBS7 through transmitter pads, channel and receive slice",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'channel' / 'khafe_channel.sp'}",
        f".include {ROOT / 'channel' / 'khafe_txpad.sp'}",
        f".include {ROOT / 'circuits' / 'khafe_ffe.sp'}",
        f".include {ROOT / 'circuits' / 'khafe_rx.sp'}",
        f".include {LOGIC_LOAD}",
        *extra,
        "",
        "* transmitter and channel",
        f"Vtxp txp 0 PWL({pwl_p})",
        f"Vtxn txn 0 PWL({pwl_n})",
        "Xtx txp txn chp chn 0 khafe_txpad",
        "Xch chp chn inp inn 0 khafe_channel",
        "",
        "* half-rate clock, 50 ohm and pad per side",
        f"Vckp ckps 0 PWL({clock_p})",
        f"Vckn ckns 0 PWL({clock_n})",
        "Rckp ckps ckp 50",
        "Rckn ckns ckn 50",
        "Cckp ckp 0 50f",
        "Cckn ckn 0 50f",
        "",
        "* divider reset",
        f"Vrst rst 0 PWL(0 {{vdd}} {RESET_END} {{vdd}} {RESET_END + 20e-12} 0)",
        "",
        "* codes",
        *code_lines(codes),
        "",
        "* receive slice",
        vdd_line,
        "Xrx " + " ".join(rx_ports()) + f" {cell}",
        "",
        "* the logic's routed input pins on the lines and clk2g, on a supply of",
        "* their own so that the receive slice's energy stays its own",
        "Vddlogic vddlogic 0 {vdd}",
        "Xlogic " + " ".join(LOGIC_PORTS) + " vddlogic 0 khafe_logic_load",
        "",
        "* At ff and a 2 ps limit the default charge tolerance stops the run at the",
        "* clock pads within 0.2 ns (time step too small); a tighter one passes.",
        "* KLU found no operating point at ff with doubled FFE wire (singular at the",
        "* switched capacitor nodes of the delay sections); a 1 Gohm shunt on every",
        "* node lets it converge and draws under 1 nA a node.",
        ".options klu chgtol=1e-16 rshunt=1e9",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "* Seven digits printed neighbouring time points at ff as one time.",
        "option numdgt=12",
        f"save {' '.join(SAVED)}",
        f"tran 0.5p {stop_time:.4e} 0 {max_step:.1e}",
        f"wrdata {data_file} {' '.join(SAVED)}",
        "echo khafe_lane_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Deserialised words
# ---------------------------------------------------------------------------

# Serial order of the eight data lines within one clk2g word, earliest bit
# first, and of the monitor's four lines.  Even bits come from the slicer on
# the rising edge of ckd, odd bits from the one on ckdb.
DATA_ORDER    = ["d0", "d4", "d1", "d5", "d2", "d6", "d3", "d7"]
MONITOR_ORDER = ["m0", "m1", "m2", "m3"]
WORD_SAMPLE   = 0.5           # share of the clk2g period after its rising edge


def word_times(t, clk2g, vdd, t_from):
    edges = waves.crossings(t, clk2g, vdd / 2, "rise")
    if len(edges) < 3:
        raise RuntimeError("clk2g has fewer than three rising edges")
    period = float(np.median(np.diff(edges)))
    times = edges + WORD_SAMPLE * period
    return times[(times > t_from) & (times < t[-1])]


def read_lines(t, data, names, times, vdd):
    """Bits of the named lines at the given times, serialised word by word."""
    rows = [waves.sample(t, data[f"v({name})"], times) > vdd / 2 for name in names]
    return np.array(rows, dtype=np.uint8).T.reshape(-1)


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

@dataclass
class LaneResult:
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    centre: float = 0.0
    instants: list = field(default_factory=list)


def measure(data, bits, vdd, stop_time):
    result = LaneResult()
    t = data["time"]

    # bit compare at the deserialiser outputs
    t_valid = TX_START + SETTLE_BITS * UI
    times = word_times(t, data["v(clk2g)"], vdd, t_valid)
    received = read_lines(t, data, DATA_ORDER, times, vdd)
    aligned = compare.align(bits, received, max_lag=len(bits) - 1, min_bits=200,
                            max_lead=MAX_LEAD)
    result.figures["bits"] = aligned.bits
    result.figures["errors"] = aligned.errors
    result.notes.append(f"alignment lag {aligned.lag} bits, {len(times)} words read")

    # changes of the data and monitor lines after clk2g rises, against the
    # logic's input delays
    lines = {name: data[f"v({name})"] for name in DATA_ORDER + MONITOR_ORDER}
    result.figures.update(linetiming.margins(t, data["v(clk2g)"], lines, vdd, t_valid,
                                             linetiming.input_delays()))

    # eye at the slicer input
    diff = data["v(xrx.sp)"] - data["v(xrx.sn)"]
    first = SETTLE_BITS
    max_shift = 48
    last = int((stop_time - TX_START) / UI) - max_shift - 2
    opening = eye.eye(t, diff, bits[first:last], UI, TX_START + first * UI,
                      n_phase=64, max_shift=max_shift)
    result.figures["eye_height_mv"] = 1e3 * opening.height
    result.figures["eye_width_ui"] = opening.width

    # sampling instants of the even and odd slicers
    window = (t > t_valid)
    instants = []
    for name in ("v(xrx.ckd)", "v(xrx.ckdb)"):
        rises = waves.crossings(t[window], data[name][window], vdd / 2, "rise")
        if len(rises) == 0:
            raise RuntimeError(f"{name} has no rising edge in the window")
        offsets = [eye.offset_ui(x, opening.centre, UI) for x in rises]
        instants.append(rises[int(np.argmin(np.abs(np.array(offsets) - np.median(offsets))))])
    result.figures["sampling_offset_ui"] = eye.worst_offset_ui(instants, opening.centre, UI)
    for name, instant in zip(("even", "odd"), instants):
        result.figures[f"sampling_offset_{name}_ui"] = eye.offset_ui(instant, opening.centre, UI)
    early, late, spacing, midpoint = eye.instant_pair(*instants, opening.centre, UI)
    result.figures["sampling_instant_even_ui"] = early
    result.figures["sampling_instant_odd_ui"] = late
    result.figures["sampling_spacing_ui"] = spacing
    result.figures["sampling_spacing_abs_ui"] = abs(spacing)
    result.figures["sampling_midpoint_ui"] = midpoint
    result.centre = opening.centre
    result.instants = instants

    # energy from the receive slice's supply
    drawn = -data["i(vddrx)"]
    joules = energy.energy_per_bit(t, drawn, vdd, t_valid, t[-1], BIT_RATE)
    result.figures["energy_pj_per_bit"] = 1e12 * joules

    # energy by block group, which must add up to the whole
    groups = 0.0
    for group, name in zip(SUPPLY_GROUPS, GROUP_CURRENTS):
        part = energy.energy_per_bit(t, data[name], vdd, t_valid, t[-1], BIT_RATE)
        result.figures[f"energy_{group}_pj_per_bit"] = 1e12 * part
        groups += part
    if abs(groups - joules) > 0.02 * joules:
        raise RuntimeError(f"block energies add to {1e12 * groups:.4f} pJ/bit against "
                           f"{1e12 * joules:.4f} from the supply")
    return result


def monitor_alignment(data, bits, vdd):
    """Lag of the monitor's words against the sent bits, and of the data words.

    Monitor bit j of word w is compared with sent[lag + 8 w + 2 j]. A phase code
    far from the data's moves the monitor by a bit or two, while a word slip moves
    it by eight.
    """
    t = data["time"]
    times = word_times(t, data["v(clk2g)"], vdd, TX_START + SETTLE_BITS * UI)
    received = read_lines(t, data, DATA_ORDER, times, vdd)
    data_lag = compare.align(bits, received, max_lag=len(bits) - 1, min_bits=64,
                             max_lead=MAX_LEAD).lag
    monitor = read_lines(t, data, MONITOR_ORDER, times, vdd).reshape(-1, 4)
    positions = 8 * np.arange(len(monitor))[:, None] + 2 * np.arange(4)[None, :]
    expected = data_lag - 8 * MONITOR_LATENCY
    best = None
    for lag in range(-16, len(bits)):
        index = lag + positions
        whole = np.all((index >= 0) & (index < len(bits)), axis=1)
        if whole.sum() < 8:
            continue
        errors = int(np.sum(monitor[whole] != bits[index[whole]]))
        key = (errors / whole.sum(), abs(lag - expected))
        if best is None or key < best[2]:
            best = (lag, errors, key, 4 * int(whole.sum()))
    if best is None:
        raise RuntimeError("too few monitor words to align")
    offset = (best[0] - expected + 63) % 127 - 63   # PRBS7 repeats every 127 bits
    slip = int(round(offset / 8))
    return slip, best[1], best[3]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_lane(header, netlist, codes, folder, bit_count, seed=0x7F, max_step=MAX_STEP,
             mismatch_seed=MISMATCH_SEED):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
    bits = prbs.prbs7(bit_count, seed)
    stop_time = TX_START + bit_count * UI
    deck = folder / "lane.sp"
    data_file = folder / "lane.dat"
    receiver = mismatched_rx(netlist, folder, mismatch_seed)
    deck.write_text(build_deck(header, netlist, codes, bits, stop_time, data_file, max_step,
                               receiver))
    progress.say(f"lane on transistors: {bit_count} bits, {stop_time * 1e9:.1f} ns, log "
                 f"{folder / 'lane.log'}")
    spice.run(deck, folder, timeout_s=3600, progress=progress.SpiceClock("lane", stop_time))
    data = spice.read_wrdata(data_file, SAVED)
    return bits, stop_time, data


def run_and_measure(header, netlist, codes, folder, vdd, bit_count=BITS, max_step=MAX_STEP,
                    mismatch_seed=MISMATCH_SEED):
    """Lane on codes: bit compare, eye, sampling instants, energy and the monitor's words."""
    bits, stop_time, data = run_lane(header, netlist, codes, folder, bit_count,
                                     max_step=max_step, mismatch_seed=mismatch_seed)
    result = measure(data, bits, vdd, stop_time)
    slip, errors, count = monitor_alignment(data, bits, vdd)
    result.figures["monitor_slip_words"] = slip
    result.figures["mismatch_seed"] = mismatch_seed
    result.notes.append(f"monitor at code {codes.phase_mon}: {errors} of {count} bits differ "
                        f"from the sent bits at the best alignment")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Khafe whole lane on a codes file (design runs)")
    parser.add_argument("codes", help="codes file, JSON")
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    args = parser.parse_args(argv)

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        print("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes = Codes.load(args.codes)
    result = run_and_measure(header, netlist, codes, Path(folder) / "lane", vdd, args.bits,
                             args.max_step)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    result.figures["cpu_minutes"] = (used.ru_utime + used.ru_stime) / 60

    print(f"codes from {codes.source}")
    for note in result.notes:
        print(f"note: {note}")
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# train.py    training of khafe_core against the link model
# ---------------------------------------------------------------------------

import json
import os
import resource
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from khafe import progress

ROOT = Path(__file__).resolve().parent.parent
CORE_SOURCES = ["khafe_prbs_check.sv", "khafe_measure.sv", "khafe_seq.sv", "khafe_regs.sv",
                "khafe_core.sv"]
TABLES_FILE  = "tables.npz"
CASE_FILE    = "case.json"
RESULT_FILE  = "result.json"
FOLDER_ENV   = "KHAFE_LOOP_FOLDER"
PROFILE_ENV  = "KHAFE_LOOP_PROFILE"           # cProfile output of the testbench, if set
WORD_PERIOD_NS = 2
REPORT_WORDS = 1 << 18                     # training progress lines in sim.log
RESET_WORDS  = 4
UI           = 62.5e-12

# Register map of khafe_regs
A_CONTROL      = 0x00
A_STATUS       = 0x01
A_FLAGS        = 0x02
A_DELAY        = 0x03
A_TAP          = 0x04
A_TRIM_EVEN    = 0x09
A_TRIM_ODD     = 0x0A
A_TRIM_MON     = 0x0B
A_THRESHOLD    = 0x0C
A_PHASE_DATA   = 0x0D
A_PHASE_MON    = 0x0E
A_SLIP         = 0x0F
A_PRBS         = 0x10
A_DATA_BITS    = 0x11
A_DATA_ERRORS  = 0x12
A_MON_BITS     = 0x13
A_MON_ERRORS   = 0x14
A_DWELL_TRIM   = 0x15
A_DWELL_PHASE  = 0x16
A_DWELL_SCAN   = 0x17
A_DWELL_ALIGN  = 0x18
A_DWELL_LMS    = 0x19
A_LMS_BLOCKS   = 0x1A
A_DLEV         = 0x1B
A_PRESET       = 0x1C
A_DELAY_SEARCH = 0x21
A_EYE_WIDTHS   = 0x22
A_TRIM         = 0x23
A_LATENCY      = 0x24
A_TIMEOUT      = 0x25
A_UI_CODES     = 0x2B
A_DWELL_RANK   = 0x2C
A_SKEW         = 0x2D
A_DWELL_SKEW   = 0x2E
A_CONTOUR      = 0x40

FLAG_NAMES = ["trim_even_rail", "trim_odd_rail", "trim_mon_rail", "no_data_eye", "no_mon_eye",
              "mon_align", "no_level_eye", "main_tap_full", "timeout", "skew_rail", "no_skew_edge"]
STEP_NAMES = ["idle", "offset", "phase", "delay", "lms", "recentre", "scan", "done"]

PRESET_TAPS  = (0, 16, -8, 0, 0)     # reset value of the preset registers
# Bring-up starts at delay code 8. Code 0 spaces the taps by only 17.5 ps at 8 GHz at ff, where
# the preset taps open no eye to align the phases on.
START_DELAY  = 8
PATTERNS     = {"prbs7": 0, "prbs15": 1}   # A_PRBS mode bit of each pattern
MAIN_TARGET  = 24                     # main tap code that dLev is chosen for


class ResultError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Registers from the tables
# ---------------------------------------------------------------------------

def dac_step(table):
    """Mean step of a 64-code DAC table in mV a code, signed."""
    table = np.asarray(table, dtype=float)
    if table.shape != (64,) or not np.all(np.isfinite(table)):
        raise ValueError("a DAC table needs 64 finite values")
    return float((table[63] - table[0]) / 63)


def ui_codes(instants):
    """Phase codes in one UI from a [sel, code] instant table (select 0 row)."""
    row = np.asarray(instants, dtype=float)[0]
    step = (row[-1] - row[0]) / (row.size - 1)
    if not step > 0:
        raise ValueError("the phase table does not rise with the code")
    codes = int(round(UI / step))
    if not 1 <= codes <= 127:
        raise ValueError(f"{codes} phase codes in one UI do not fit the register")
    return codes


def unit_pulses(tables, delay, t):
    """Slicer-input pulse of each tap per code at full code, rows tap 0 to 4."""
    rows = []
    for tap in range(5):
        taps = [0] * 5
        taps[tap] = 31
        rows.append(tables.pulse(delay, taps, t) / 31)
    return np.array(rows)


def zero_forcing(tables, delay, instant, main_cursor, t=None):
    """Tap codes that give main_cursor mV and null one pre- and three post-cursors.

    instant is the sample time of the main cursor on the pulse time axis, in s.
    """
    from khafe.model.link import PULSE_SPAN, PULSE_STEP
    t = np.arange(0.0, PULSE_SPAN, PULSE_STEP) if t is None else t
    pulses = unit_pulses(tables, delay, t)
    times = instant + UI * np.arange(-1, 4)
    matrix = np.array([np.interp(times, t, pulse) for pulse in pulses]).T
    target = np.zeros(5)
    target[1] = 1e-3 * main_cursor
    return np.linalg.solve(matrix, target)


def preset_peak(tables, delay, t=None):
    """Time of the largest sample of the preset pulse."""
    from khafe.model.link import PULSE_SPAN, PULSE_STEP
    t = np.arange(0.0, PULSE_SPAN, PULSE_STEP) if t is None else t
    pulse = tables.pulse(delay, list(PRESET_TAPS), t)
    return float(t[int(np.argmax(pulse))])


def dlev_code(tables, delay=None, main_target=MAIN_TARGET):
    """dLev in threshold codes that a zero-forcing solution reaches at the main target.

    Without a delay code, the code whose solution needs the least tap weight for its
    main cursor is taken.
    """
    step = dac_step(tables.threshold_mv)
    codes = [int(code) for code in tables.delay_codes] if delay is None else [delay]
    best = None
    for code in codes:
        taps = zero_forcing(tables, code, preset_peak(tables, code), 1.0)
        if taps[1] > 0:
            weight = np.sum(np.abs(taps)) / taps[1]
            if best is None or weight < best[0]:
                best = (weight, taps[1])
    if best is None:
        raise ValueError("no delay code gives a positive zero-forcing main tap")
    level_mv = main_target / best[1]
    return int(np.clip(round(level_mv / step), 1, 31))


def register_settings(tables, delay=None, main_target=MAIN_TARGET):
    """Registers that follow from the tables; every other register keeps its reset value."""
    trim = dac_step(tables.trim_mv)
    threshold = dac_step(tables.threshold_mv)
    if not threshold > 0:
        raise ValueError("the threshold DAC must raise the trip point with its code")
    if trim == 0:
        raise ValueError("the trim DAC has no step")
    if tables.phase is None:
        raise ValueError("the tables hold no phase table")
    ratio = int(round(16 * threshold / abs(trim)))
    if not 1 <= ratio <= 255:
        raise ValueError(f"trim-to-threshold ratio {ratio} does not fit the register")
    return {"dlev": dlev_code(tables, delay, main_target),
            "trim_ratio": ratio,
            "trim_invert": int(trim < 0),
            "ui_data": ui_codes(tables.phase["data_even"]),
            "ui_mon": ui_codes(tables.phase["monitor"]),
            "start_delay": START_DELAY}


def setting_writes(settings):
    """Bus writes of register_settings(), the start delay code first."""
    return [[A_DELAY, settings["start_delay"]],
            [A_DLEV, settings["dlev"]],
            [A_TRIM, settings["trim_ratio"] | settings["trim_invert"] << 8],
            [A_UI_CODES, settings["ui_data"] | settings["ui_mon"] << 8]]


# ---------------------------------------------------------------------------
# Result
# ---------------------------------------------------------------------------

@dataclass
class Run:
    start_step: int
    words: int
    finished: bool
    done: bool
    failed: bool
    step: int
    flags: int
    timeout_step: int
    timeout_procedure: int
    step_words: dict = field(default_factory=dict)   # step name -> word clocks spent

    @property
    def flag_names(self):
        return [name for bit, name in enumerate(FLAG_NAMES) if self.flags >> bit & 1]


@dataclass
class Result:
    name: str
    codes: dict
    runs: list
    contour: list                    # 64 entries of [low, high], or None where no eye
    data_width: int
    mon_width: int
    mon_height: int
    best_delay: int
    best_figure: int
    slip: int
    phase_jumps: int
    words: int
    cpu_seconds: float
    settings: dict = field(default_factory=dict)
    trace: list = field(default_factory=list)        # TRACE_FIELDS at every code change
    reads: dict = field(default_factory=dict)        # register reads of the case's script

    @property
    def last(self):
        return self.runs[-1]

    @property
    def bringup_words(self):
        return sum(run.words for run in self.runs)


RUN_FIELDS = {"start_step": int, "words": int, "finished": bool, "done": bool, "failed": bool,
              "step": int, "flags": int, "timeout_step": int, "timeout_procedure": int}
TRACE_FIELDS = ("word", "step", "delay", "tap0", "tap1", "tap2", "tap3", "tap4", "phase_data",
                "phase_mon", "threshold", "skew")
CODE_FIELDS = ("delay", "trim_even", "trim_odd", "trim_mon", "threshold", "phase_data",
               "sel_data", "phase_mon", "sel_mon", "skew")


def read_result(path):
    """Result of one cocotb run; a missing, garbled or incomplete file raises ResultError."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: no result file")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ResultError(f"{path}: unreadable result ({error})") from error
    if not isinstance(data, dict):
        raise ResultError(f"{path}: result is not an object")

    def need(source, name, kind):
        if name not in source:
            raise ResultError(f"{path}: result misses {name}")
        value = source[name]
        if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
            raise ResultError(f"{path}: {name} is not an integer")
        if kind is bool and not isinstance(value, bool):
            raise ResultError(f"{path}: {name} is not true or false")
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))
                              or not np.isfinite(value)):
            raise ResultError(f"{path}: {name} is not a number")
        if kind in (list, dict, str) and not isinstance(value, kind):
            raise ResultError(f"{path}: {name} is not a {kind.__name__}")
        return value

    codes = need(data, "codes", dict)
    for name in CODE_FIELDS:
        need(codes, name, int)
    taps = need(codes, "taps", list)
    if len(taps) != 5 or any(isinstance(tap, bool) or not isinstance(tap, int) or abs(tap) > 31
                             for tap in taps):
        raise ResultError(f"{path}: taps are not five codes in -31..31")
    runs = need(data, "runs", list)
    if not runs and not data.get("reads"):
        raise ResultError(f"{path}: no run or register read recorded")
    parsed = []
    for run in runs:
        if not isinstance(run, dict):
            raise ResultError(f"{path}: a run is not an object")
        record = Run(**{name: need(run, name, kind) for name, kind in RUN_FIELDS.items()})
        steps = run.get("step_words", {})
        if not isinstance(steps, dict) or not all(
                name in STEP_NAMES and isinstance(words, int) and not isinstance(words, bool)
                for name, words in steps.items()):
            raise ResultError(f"{path}: unreadable step word counts")
        record.step_words = steps
        parsed.append(record)
    reads = data.get("reads", {})
    if not isinstance(reads, dict) or not all(
            isinstance(value, int) and not isinstance(value, bool) for value in reads.values()):
        raise ResultError(f"{path}: unreadable register reads")
    contour = need(data, "contour", list)
    if len(contour) != 64:
        raise ResultError(f"{path}: the contour has {len(contour)} phases, not 64")
    for point in contour:
        if point is not None and (not isinstance(point, list) or len(point) != 2
                                  or not all(isinstance(v, int) and 0 <= v <= 63
                                             for v in point)):
            raise ResultError(f"{path}: contour point {point!r} is unreadable")
    return Result(name=need(data, "name", str), codes=codes, runs=parsed, contour=contour,
                  data_width=need(data, "data_width", int), mon_width=need(data, "mon_width", int),
                  mon_height=need(data, "mon_height", int),
                  best_delay=need(data, "best_delay", int),
                  best_figure=need(data, "best_figure", int), slip=need(data, "slip", int),
                  phase_jumps=need(data, "phase_jumps", int), words=need(data, "words", int),
                  cpu_seconds=need(data, "cpu_seconds", float),
                  settings=data.get("settings", {}) or {}, trace=data.get("trace", []) or [],
                  reads=reads)


# ---------------------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------------------

def nominal_case(tables, seed=1, pattern="prbs7"):
    """Whole bring-up from reset, default registers except those set from the tables."""
    settings = register_settings(tables)
    return {"name": "nominal", "link": {"rng_seed": seed, "pattern": pattern},
            "writes": [[A_PRBS, PATTERNS[pattern]]] + setting_writes(settings),
            "settings": settings,
            "runs": [{"start_step": 1, "single": False, "writes": []}],
            "max_words": 1 << 22}


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def build(build_dir):
    """Verilator build of khafe_core on one core."""
    import cocotb_tools.runner as runner_module
    # The runner passes its own make -j; hold it to one job.
    runner_module.MAX_PARALLEL_BUILD_JOBS = 1
    runner = runner_module.get_runner("verilator")
    runner.build(sources=[ROOT / "rtl" / name for name in CORE_SOURCES],
                 hdl_toplevel="khafe_core", build_dir=Path(build_dir),
                 build_args=["-j", "1", "-O3", "-Wno-fatal", "-Wno-lint", "-Wno-style"],
                 always=False, log_file=Path(build_dir) / "build.log")
    return runner


def train(tables, folder, case=None, seed=1, build_dir=None):
    """Run one case (the nominal bring-up by default) and return its Result."""
    import cocotb_tools.runner as runner_module
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build_dir = folder / "sim_build" if build_dir is None else Path(build_dir).resolve()
    case = nominal_case(tables, seed) if case is None else dict(case)
    case["link"] = {"rng_seed": seed, **case.get("link", {})}
    tables.save(folder / TABLES_FILE)
    (folder / CASE_FILE).write_text(json.dumps(case, indent=1))
    result_path = folder / RESULT_FILE
    if result_path.exists():
        result_path.unlink()

    # Assertion rewriting of every imported module costs about 10 s a run, so it is off
    environment = {FOLDER_ENV: str(folder), "PYTHONPATH": str(ROOT),
                   "COCOTB_TRUST_INERTIAL_WRITES": "1", "COCOTB_REWRITE_ASSERTION_FILES": ""}
    if os.environ.get(PROFILE_ENV):
        environment[PROFILE_ENV] = os.environ[PROFILE_ENV]

    before = children_cpu()
    if not (build_dir / "khafe_core").exists():
        build(build_dir)
    runner = runner_module.get_runner("verilator")
    progress.say(f"training on the model, log {folder / 'sim.log'}")
    with progress.Follow(folder / "sim.log", "training: "):
        runner.test(test_module="khafe.train", hdl_toplevel="khafe_core",
                    hdl_toplevel_lang="verilog", build_dir=build_dir, test_dir=folder, seed=seed,
                    extra_env=environment, results_xml=str(folder / "results.xml"),
                    log_file=folder / "sim.log")
    cpu = children_cpu() - before
    result = read_result(result_path)
    result.cpu_seconds = cpu
    return result


# ---------------------------------------------------------------------------
# Testbench (runs inside the simulator)
# ---------------------------------------------------------------------------

class Bench:
    """One word a clock: the codes out go to the link, its words come back in.

    stuck, if 0 or 1, holds every data and monitor line at that level; flips
    lists data word bits to invert, one in each of the next words.
    """

    CODE_PORTS = ("delay", "tap_mag", "tap_sign", "trim_even", "trim_odd", "trim_mon",
                  "threshold", "phase_data", "sel_data", "phase_mon", "sel_mon", "skew")

    def __init__(self, dut, link, stuck=None):
        from cocotb.triggers import RisingEdge
        if stuck not in (None, 0, 1):
            raise ValueError(f"stuck must be 0 or 1, not {stuck!r}")
        self.dut = dut
        self.link = link
        self.stuck = stuck
        self.flips = []
        self.edge = RisingEdge(dut.clk)
        self.ports = [getattr(dut, name)._handle for name in self.CODE_PORTS]
        self.rdata = dut.rdata._handle
        self.last_raw = None
        self.codes = None
        self.words = 0
        self.phase_jumps = 0
        self.status = 0
        self.watching = False
        self.trace = []

    def read_codes(self):
        from khafe.model.link import Codes
        raw = tuple(int(port.get_signal_val_binstr(), 2) for port in self.ports)
        if raw != self.last_raw:
            delay, mag, sign, even, odd, mon, threshold, phase_data, sel_data, phase_mon, \
                sel_mon, skew = raw
            taps = [-(mag >> 5 * i & 31) if sign >> i & 1 else mag >> 5 * i & 31
                    for i in range(5)]
            if self.watching and self.last_raw is not None:
                old = self.codes
                if abs(phase_data - old.phase_data) > 1 or abs(phase_mon - old.phase_mon) > 1:
                    self.phase_jumps += 1
            self.codes = Codes(delay=delay, taps=taps, trim_even=even, trim_odd=odd,
                               trim_mon=mon, threshold=threshold, phase_data=phase_data,
                               sel_data=sel_data, phase_mon=phase_mon, sel_mon=sel_mon,
                               skew=skew)
            self.last_raw = raw
            self.trace.append([self.words, self.status & 7, delay, *taps,
                               phase_data + 64 * sel_data, phase_mon + 64 * sel_mon, threshold,
                               skew])
        return self.codes

    async def clock(self):
        await self.edge
        data_word, mon_word = self.link.word(self.read_codes())
        if self.stuck is not None:
            data_word, mon_word = (0xFFFFFFFF, 0xFFFF) if self.stuck else (0, 0)
        if self.flips:
            data_word ^= 1 << self.flips.pop(0)
        self.dut.data_word.value = data_word
        self.dut.mon_word.value = mon_word
        self.status = int(self.rdata.get_signal_val_binstr(), 2)
        self.words += 1

    async def write(self, addr, value):
        self.dut.addr.value = addr
        self.dut.wdata.value = value & 0xFFFFFFFF
        self.dut.write.value = 1
        await self.clock()
        self.dut.write.value = 0

    async def read(self, addr):
        self.dut.addr.value = addr
        self.dut.read.value = 1
        await self.clock()
        self.dut.read.value = 0
        await self.clock()
        return self.status

    async def run(self, start_step, single, max_words):
        """Start the sequencer and clock it until done or failed; words from go."""
        await self.write(A_CONTROL, 1 | start_step << 1 | int(single) << 4)
        self.watching = True
        self.dut.addr.value = A_STATUS
        self.dut.read.value = 1
        start = self.words
        step_words = {}
        # rdata trails the status by one word
        while True:
            await self.clock()
            if self.words - start > 2:
                name = STEP_NAMES[self.status & 7]
                step_words[name] = step_words.get(name, 0) + 1
                if (self.words - start) % REPORT_WORDS == 0:
                    print(f"{progress.TAG} word clock {self.words - start:,}, step {name}",
                          flush=True)
                if self.status >> 14 & 3:
                    break
            if self.words - start >= max_words:
                break
        self.dut.read.value = 0
        self.watching = False
        words = self.words - start - 1
        status = await self.read(A_STATUS)
        flags = await self.read(A_FLAGS)
        return {"start_step": start_step, "words": words,
                "finished": bool(status >> 14 & 3), "done": bool(status >> 14 & 1),
                "failed": bool(status >> 15 & 1), "step": status & 7, "flags": flags & 0x7FF,
                "timeout_step": flags >> 12 & 7, "timeout_procedure": flags >> 16 & 31,
                "step_words": step_words}


async def _loop(dut):
    from cocotb.clock import Clock
    from cocotb.triggers import RisingEdge
    from khafe.model.link import Link
    from khafe.model.tables import Tables

    start = time.process_time()
    folder = Path(os.environ[FOLDER_ENV])
    case = json.loads((folder / CASE_FILE).read_text())
    tables = Tables.load(folder / TABLES_FILE)
    link = Link(tables, **case.get("link", {}))

    dut.rst.value = 1
    for name in ("addr", "wdata", "write", "read", "data_word", "mon_word"):
        getattr(dut, name).value = 0
    Clock(dut.clk, WORD_PERIOD_NS, unit="ns").start()
    for _ in range(RESET_WORDS):
        await RisingEdge(dut.clk)
    dut.rst.value = 0

    bench = Bench(dut, link, case.get("stuck"))
    for _ in range(RESET_WORDS):
        await bench.clock()
    for addr, value in case.get("writes", []):
        await bench.write(addr, value)

    runs = []
    for run in case["runs"]:
        for addr, value in run.get("writes", []):
            await bench.write(addr, value)
        record = await bench.run(run["start_step"], run.get("single", False),
                                 case.get("max_words", 1 << 22))
        runs.append(record)
        if not record["finished"]:
            break

    # Bus operations after the runs: write, wait, read, and one flipped data bit
    reads = {}
    for operation in case.get("script", []):
        kind, *arguments = operation
        if kind == "write":
            await bench.write(*arguments)
        elif kind == "wait":
            for _ in range(arguments[0]):
                await bench.clock()
        elif kind == "read":
            reads[arguments[1]] = await bench.read(arguments[0])
        elif kind == "flip":
            bench.flips.append(arguments[0])
        else:
            raise ValueError(f"unknown script operation {kind!r}")

    contour = []
    if case.get("contour", True):
        for phase in range(64):
            value = await bench.read(A_CONTOUR + phase)
            contour.append([value & 63, value >> 8 & 63] if value >> 16 & 1 else None)
    else:
        contour = [None] * 64
    widths = await bench.read(A_EYE_WIDTHS)
    search = await bench.read(A_DELAY_SEARCH)
    slip = await bench.read(A_SLIP)
    codes = bench.read_codes()
    result = {"name": case.get("name", "nominal"),
              "codes": {"delay": codes.delay, "taps": list(codes.taps),
                        **{name: getattr(codes, name) for name in CODE_FIELDS if name != "delay"}},
              "runs": runs, "contour": contour,
              "data_width": widths & 127, "mon_width": widths >> 8 & 127,
              "mon_height": widths >> 16 & 127,
              "best_delay": search >> 8 & 31, "best_figure": search >> 16 & 0x3FFF,
              "slip": slip - (1 << 32) if slip >> 31 else slip,
              "phase_jumps": bench.phase_jumps, "words": bench.words,
              "cpu_seconds": time.process_time() - start,
              "settings": case.get("settings", {}), "trace": bench.trace, "reads": reads}
    (folder / RESULT_FILE).write_text(json.dumps(result, indent=1))


if os.environ.get(FOLDER_ENV):
    import cocotb

    @cocotb.test()
    async def loop(dut):
        if os.environ.get(PROFILE_ENV):
            import cProfile
            profile = cProfile.Profile()
            profile.enable()
            await _loop(dut)
            profile.disable()
            profile.dump_stats(os.environ[PROFILE_ENV])
        else:
            await _loop(dut)

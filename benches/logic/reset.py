#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# reset.py    Icarus reset test: unknown outputs after reset
# ---------------------------------------------------------------------------

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# ---------------------------------------------------------------------------
# Bench settings
# ---------------------------------------------------------------------------

TOPS          = ("khafe_logic", "khafe_core")
CLOCK_HALF_PS = {"clk2g": 250, "clk": 1000}     # 2 GHz line clock, 500 MHz word clock
RESET         = "rst"
SLOW_PS       = 2000                            # one word clock
RESET_WORDS   = 16
RUN_WORDS     = 64
READ_WORDS    = 4                               # per register address
END_MARK      = "reset_test_end"


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Ports from the sources
# ---------------------------------------------------------------------------

def output_ports(sources, tops, workdir):
    """{top: [(name, direction, width)]} as elaborated by yosys read_slang."""
    if not sources:
        raise BenchError("no SystemVerilog sources")
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    json_path = Path(workdir).resolve() / "ports.json"
    tops_args = " ".join(f"--top {top}" for top in tops)
    files = " ".join(str(Path(s).resolve()) for s in sources)
    script = f"read_slang {files} {tops_args}; write_json {json_path}"
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=workdir,
                            capture_output=True, text=True)
    if result.returncode != 0 or not json_path.is_file():
        raise BenchError(f"yosys could not elaborate the sources:\n{result.stderr[-2000:]}")
    modules = json.loads(json_path.read_text())["modules"]
    ports = {}
    for top in tops:
        if top not in modules:
            raise BenchError(f"top {top} not found in the sources")
        ports[top] = [(name, port["direction"], len(port["bits"]))
                      for name, port in modules[top]["ports"].items()]
        if not any(direction == "output" for _, direction, _ in ports[top]):
            raise BenchError(f"top {top} has no output")
    return ports


# ---------------------------------------------------------------------------
# Testbench
# ---------------------------------------------------------------------------

def _pattern(width):
    bits = "".join("10"[(i % 2)] for i in range(width))
    return f"{width}'b{bits}"


def write_bench(ports, path):
    """Writes an Icarus testbench that holds reset, releases it, then reads every address."""
    lines = ["`timescale 1ps / 1ps", "", "module reset_tb;", ""]
    for top, top_ports in ports.items():
        for name, direction, width in top_ports:
            vector = f"[{width - 1}:0] " if width > 1 else ""
            lines.append(f"  logic {vector}{top}__{name};")
        connections = ", ".join(f".{name}({top}__{name})" for name, _, _ in top_ports)
        lines += [f"  {top} dut_{top} ({connections});", ""]

    # Free-running clocks, low at time zero
    for top, top_ports in ports.items():
        for name, direction, _ in top_ports:
            if direction == "input" and name in CLOCK_HALF_PS:
                lines += [f"  initial {top}__{name} = 1'b0;",
                          f"  always #{CLOCK_HALF_PS[name]} {top}__{name} = !{top}__{name};"]
    lines.append("")

    lines += ["  int unknown = 0;", "  int checked = 0;", ""]
    lines += ["  task automatic check(input string when);"]
    for top, top_ports in ports.items():
        for name, direction, _ in top_ports:
            if direction != "input":
                lines += [f"    checked++;",
                          f"    if ($isunknown({top}__{name})) begin",
                          f"      unknown++;",
                          f'      $display("unknown {top}.{name} %s %b", when, {top}__{name});',
                          f"    end"]
    lines += ["  endtask", ""]

    lines += ["  initial begin"]
    for top, top_ports in ports.items():
        for name, direction, width in top_ports:
            if direction != "input" or name in CLOCK_HALF_PS:
                continue
            if name == RESET:
                value = "1'b1"
            elif name in ("write", "read"):
                value = f"{width}'d0"
            else:
                value = _pattern(width)
            lines.append(f"    {top}__{name} = {value};")
    lines += [f"    #({RESET_WORDS} * {SLOW_PS});", '    check("in_reset");']
    for top, top_ports in ports.items():
        if any(name == RESET for name, _, _ in top_ports):
            lines.append(f"    {top}__{RESET} = 1'b0;")
    lines += [f"    #({RUN_WORDS} * {SLOW_PS});", '    check("after_reset");']

    # Register reads, one address at a time
    for top, top_ports in ports.items():
        names = {name for name, _, _ in top_ports}
        if not {"read", "addr", "rdata"} <= names:
            continue
        width = dict((name, w) for name, _, w in top_ports)["addr"]
        lines += [f"    for (int a = 0; a < {1 << width}; a++) begin",
                  f"      {top}__addr = a;",
                  f"      {top}__read = 1'b1;",
                  f"      #({READ_WORDS} * {SLOW_PS});",
                  f"      checked++;",
                  f"      if ($isunknown({top}__rdata)) begin",
                  f"        unknown++;",
                  f'        $display("unknown {top}.rdata address_%0d %b", a, {top}__rdata);',
                  f"      end",
                  f"    end",
                  f"    {top}__read = 1'b0;"]
    lines += [f'    $display("{END_MARK} checked=%0d unknown=%0d", checked, unknown);',
              "    $finish;", "  end", "", "endmodule", ""]
    Path(path).write_text("\n".join(lines))


# ---------------------------------------------------------------------------
# Simulation log
# ---------------------------------------------------------------------------

def count_unknowns(log):
    """(distinct unknown outputs, checks made, detail lines) from the simulation log.

    An output is a port of a top, or the read data of one register address;
    an output unknown both in reset and after it counts once.
    """
    details = [line for line in log.splitlines() if line.startswith("unknown ")]
    ends = re.findall(rf"^{END_MARK} checked=(\d+) unknown=(\d+)\s*$", log, re.MULTILINE)
    if len(ends) != 1:
        raise BenchError("the simulation did not reach the end of the reset test")
    checked, events = int(ends[0][0]), int(ends[0][1])
    if checked == 0:
        raise BenchError("no output was checked")
    if events != len(details):
        raise BenchError(f"log lists {len(details)} unknown outputs against a count of {events}")
    outputs = set()
    for line in details:
        fields = line.split()
        if len(fields) != 4:
            raise BenchError(f"unreadable line: {line}")
        name, when = fields[1], fields[2]
        outputs.add(f"{name}@{when}" if when.startswith("address_") else name)
    return len(outputs), checked, details


def run(sources, tops, workdir):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    ports = output_ports(sources, tops, workdir)
    bench = workdir / "reset_tb.sv"
    write_bench(ports, bench)
    image = workdir / "reset_tb.vvp"
    files = [str(Path(s).resolve()) for s in sources]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
                               str(bench), *files], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr[-2000:]}")
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               cwd=workdir)
    (workdir / "reset_tb.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed with code {simulated.returncode}")
    return count_unknowns(simulated.stdout)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60.0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus reset test of the receive logic")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the sources")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR",
                                                            str(ROOT / "build" / "logic" / "reset")))
    args = parser.parse_args(argv)
    sources = sorted(Path(args.rtl).glob("*.sv"))
    try:
        unknown, checked, details = run(sources, TOPS, args.workdir)
    except (BenchError, OSError) as error:
        print(f"reset test failed to run: {error}", file=sys.stderr)
        return 1
    for line in details:
        print(line)
    print(f"checked_outputs = {checked}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

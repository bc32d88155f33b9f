# ---------------------------------------------------------------
# test_mismatch.py    threshold draws and the slicer mismatch bench
# ---------------------------------------------------------------
import os
import statistics
import subprocess
from pathlib import Path

import pytest

from khafe import mismatch
from khafe.mismatch import NetlistError, Result, Step, Unit
from khafe.spice import SpiceError

CASES = Path(__file__).parent / "cases"
VDD = 0.7


# ---------------------------------------------------------------
# draws
# ---------------------------------------------------------------
def test_draws_have_the_stated_sigma():
    shifts = [mismatch.threshold_shift(3, f"xrx.xffe.xcoef{k % 5}.n{k}") for k in range(4000)]
    assert statistics.pstdev(shifts) == pytest.approx(mismatch.SIGMA_VT, rel=0.05)
    assert abs(statistics.fmean(shifts)) < 0.1 * mismatch.SIGMA_VT


def test_same_path_gives_same_value():
    first = mismatch.threshold_shift(7, "xrx.xseven.ninp")
    assert mismatch.threshold_shift(7, "XRX.Xseven.Ninp") == first
    assert mismatch.threshold_shift(8, "xrx.xseven.ninp") != first
    assert mismatch.threshold_shift(7, "xrx.xseven.ninn") != first
    with pytest.raises(ValueError):
        mismatch.threshold_shift(-1, "xrx.xseven.ninp")
    with pytest.raises(ValueError):
        mismatch.threshold_shift(7, " ")


def test_copy_writes_a_draw_on_every_transistor():
    subckts = mismatch.read_subckts([CASES / "mismatch_good.sp"])
    copy = mismatch.mismatched(subckts, "pair_top", "xdut", 5, "a")
    assert sorted(copy.devices) == ["xdut.xfirst.nn1", "xdut.xfirst.np1",
                                    "xdut.xsecond.nn1", "xdut.xsecond.np1"]
    lines = [line for line in copy.text.splitlines() if line.lower().startswith("n")]
    assert len(lines) == 4
    # the kit's delvtrand lowers the threshold, so a drawn shift is written negated
    written = sorted(float(line.split("delvtrand=")[1]) for line in lines)
    assert written == pytest.approx(sorted(-shift for shift in copy.devices.values()), abs=1e-8)
    assert all("l=20n" in line for line in lines)
    assert "scale=1" in copy.text and copy.text.count(".ends") == 3


def test_same_device_same_draw_in_two_decks():
    subckts = mismatch.read_subckts([CASES / "mismatch_good.sp"])
    whole = mismatch.mismatched(subckts, "pair_top", "xdut", 5, "a")
    alone = mismatch.mismatched(subckts, "pair_leaf", "xdut.xsecond", 5, "b")
    assert alone.devices["xdut.xsecond.nn1"] == whole.devices["xdut.xsecond.nn1"]
    assert alone.devices["xdut.xsecond.np1"] == whole.devices["xdut.xsecond.np1"]
    assert whole.devices["xdut.xfirst.nn1"] != whole.devices["xdut.xsecond.nn1"]


def test_identical_repeat_is_taken_once():
    subckts = mismatch.read_subckts([CASES / "mismatch_repeated_same.sp"])
    copy = mismatch.mismatched(subckts, "pair_top", "xdut", 5, "a")
    assert len(copy.devices) == 4


@pytest.mark.parametrize("name", ["mismatch_no_ends.sp", "mismatch_short_device.sp",
                                  "mismatch_drawn_twice.sp", "missing_file.sp",
                                  "mismatch_repeated_differing.sp"])
def test_garbled_netlist_fails(name):
    with pytest.raises(NetlistError):
        mismatch.read_subckts([CASES / name])


def test_unknown_subcircuit_fails():
    subckts = mismatch.read_subckts([CASES / "mismatch_unknown_cell.sp"])
    with pytest.raises(NetlistError):
        mismatch.mismatched(subckts, "pair_top", "xdut", 1, "a")
    with pytest.raises(NetlistError):
        mismatch.mismatched(subckts, "pair_absent", "xdut", 1, "a")


# ---------------------------------------------------------------
# search against slicers of known offset
# ---------------------------------------------------------------
STEP_MV = 1.8


def trip_mv(offset_mv, code):
    """Trip point of an ideal slicer whose sign-magnitude DAC zeroes at codes 31 and 32."""
    return offset_mv + STEP_MV * (code - 32 if code >= 32 else code - 31)


def logic_search(offset_mv):
    """The logic's successive approximation with the slicer reading its zero input."""
    code, position = 32, 5
    while True:
        ones = 0 > trip_mv(offset_mv, code)
        if not ones:
            code &= ~(1 << position)
        if position == 0:
            return code
        code |= 1 << (position - 1)
        position -= 1


def stand_in_deck(offsets_mv, steps, seeded=False):
    lines = ["ideal slicers of known offset behind the bench's sources", "Vcm cm 0 0.35"]
    if seeded:
        lines += [f".param codeu{index}=32" for index in range(len(offsets_mv))]
    for index, offset in enumerate(offsets_mv):
        u = f"u{index}"
        code = " + ".join(f"{2**bit}*(v(b{bit}{u}) > {VDD / 2})" for bit in range(6))
        lines += [f"Vinp{u} sp{u} cm dc 0", f"Vinn{u} sn{u} cm dc 0",
                  *[f"Vcode{bit}{u} b{bit}{u} 0 dc {VDD if (32 >> bit) & 1 else 0}"
                    for bit in range(6)],
                  f"Bcode{u} c{u} 0 V = {code}",
                  f"Btrip{u} t{u} 0 V = {offset * 1e-3} + {STEP_MV * 1e-3}*"
                  f"(v(c{u}) > 31.5 ? v(c{u}) - 32 : v(c{u}) - 31)",
                  f"Bq{u} q{u} 0 V = v(sp{u}) - v(sn{u}) > v(t{u}) ? {VDD} : 0",
                  f"Rq{u} q{u} 0 1k"]
    lines += mismatch.control_lines(len(offsets_mv), VDD, steps, seeded) + [".end"]
    return "\n".join(lines) + "\n"


def run_stand_in(tmp_path, offsets_mv, steps=None, seeded=False):
    steps = steps or mismatch.schedule()
    deck = tmp_path / "stand_in.sp"
    deck.write_text(stand_in_deck(offsets_mv, steps, seeded))
    finished = subprocess.run(["ngspice", "-b", deck.name, "-o", "stand_in.log"], cwd=tmp_path,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert finished.returncode == 0
    text = (tmp_path / "stand_in.log").read_text()
    mismatch.check_log(text, steps)
    units = [Unit(index + 1, "even") for index in range(len(offsets_mv))]
    return mismatch.parse_results(text, units)


@pytest.mark.parametrize("seeded", [False, True])
def test_known_offsets_found_and_trimmed_as_the_logic_does(tmp_path, seeded):
    offsets = [8.3, -20.6, 0.4, 41.0, -3.7]
    results = run_stand_in(tmp_path, offsets, seeded=seeded)
    for offset, result in zip(offsets, results):
        code = logic_search(offset)
        assert result.code == code
        # half the last bisection interval
        untrimmed = mismatch.UNTRIMMED_MV * 2.0 ** -mismatch.UNTRIMMED_STEPS
        trimmed = mismatch.TRIMMED_MV * 2.0 ** -mismatch.TRIMMED_STEPS
        assert untrimmed <= 2 and trimmed <= 0.5
        assert result.untrimmed_mv == pytest.approx(offset, abs=untrimmed)
        assert result.trimmed_mv == pytest.approx(trip_mv(offset, code), abs=trimmed)
        assert -STEP_MV <= trip_mv(offset, code) <= 0


def test_offset_beyond_reach_rails_and_reads_beyond_bracket(tmp_path):
    result = run_stand_in(tmp_path, [80.0, -90.0])
    assert [entry.code for entry in result] == [0, 63]
    figures, notes = mismatch.summary(result)
    assert figures["offset_trimmed_mv"] >= mismatch.TRIMMED_MV
    assert any("beyond" in note for note in notes)


# ---------------------------------------------------------------
# summary
# ---------------------------------------------------------------
def make_results(values):
    return [Result(Unit(seed, kind), untrimmed, 30, trimmed)
            for seed, (kind, untrimmed, trimmed) in enumerate(values, start=1)]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_either_order(order):
    values = [("even", 10.0, -3.1), ("mon", -10.0, 2.0), ("odd", 4.0, 0.5)][::order]
    figures, notes = mismatch.summary(make_results(values))
    assert figures["offset_trimmed_mv"] == pytest.approx(3.1)
    assert figures["offset_trimmed_mon_mv"] == pytest.approx(2.0)
    assert figures["offset_trimmed_odd_mv"] == pytest.approx(0.5)
    assert figures["samples"] == 3
    assert figures["offset_untrimmed_worst_mv"] == pytest.approx(10.0)
    assert figures["offset_untrimmed_sigma_mv"] == pytest.approx(statistics.stdev([10, -10, 4]))
    assert "-3.100 mV" in notes[0]


def test_summary_of_nothing_fails():
    with pytest.raises(ValueError):
        mismatch.summary([])


def test_bench_units_cover_every_slicer():
    units = mismatch.bench_units()
    assert len({unit.seed for unit in units}) == len(units) >= 20
    assert {unit.slicer for unit in units} == {"even", "odd", "mon"}


# ---------------------------------------------------------------
# logs
# ---------------------------------------------------------------
LOG_STEPS = [Step("untrimmed", 0, 0), Step("untrimmed", 0, 1), Step("untrimmed", 0, 2),
             Step("search", 1, 0)]
LOG_UNITS = [Unit(1, "even"), Unit(2, "mon")]


def test_good_log_is_read():
    text = (CASES / "mismatch_log_good.txt").read_text()
    mismatch.check_log(text, LOG_STEPS)
    results = mismatch.parse_results(text, LOG_UNITS)
    assert [(entry.code, entry.trimmed_mv) for entry in results] == [(25, -2.125), (42, -0.125)]
    assert results[1].unit.slicer == "mon" and results[1].untrimmed_mv == -20.5


@pytest.mark.parametrize("name", ["mismatch_log_garbled.txt", "mismatch_log_missing_unit.txt"])
def test_garbled_results_fail(name):
    with pytest.raises(ValueError):
        mismatch.parse_results((CASES / name).read_text(), LOG_UNITS)


@pytest.mark.parametrize("name", ["mismatch_log_short_segment.txt", "mismatch_log_failed_op.txt",
                                  "mismatch_log_unknown_nodeset.txt"])
def test_failed_run_fails(name):
    with pytest.raises(SpiceError):
        mismatch.check_log((CASES / name).read_text(), LOG_STEPS)


def test_missing_stop_fails():
    text = (CASES / "mismatch_log_good.txt").read_text()
    with pytest.raises(SpiceError):
        mismatch.check_log(text, LOG_STEPS + [Step("search", 1, 1)])


# ---------------------------------------------------------------
# a deck's instances under the lane's draw
# ---------------------------------------------------------------
PAIRS = {"xa": ("pair_leaf", "xdut.xfirst"), "xb": ("pair_leaf", "xdut.xsecond")}


def test_draw_keys_each_copy_by_its_lane_path(tmp_path):
    subckts = mismatch.read_subckts([CASES / "mismatch_good.sp"])
    draw = mismatch.write_draw(subckts, PAIRS, 5, tmp_path / "copies.sp")
    whole = mismatch.mismatched(subckts, "pair_top", "xdut", 5, "a")
    text = draw.path.read_text()
    for instance, path in (("xa", "xdut.xfirst"), ("xb", "xdut.xsecond")):
        cell, copy = draw.cells[instance]
        assert cell == "pair_leaf" and f".subckt {copy} " in text
        shift = whole.devices[f"{path}.nn1"]
        assert f"delvtrand={-shift:.6e}" in text
    assert draw.cells["xa"][1] != draw.cells["xb"][1]


def test_instances_take_their_copies():
    cells = {"xa": ("pair_leaf", "copy_a"), "xb": ("pair_leaf", "copy_b")}
    lines = ["* deck", "Xa in mid vdd 0", "+ pair_leaf", "Xb mid out vdd 0 pair_leaf scale=1",
             "Xc out in vdd 0 pair_leaf", "Bsrc s 0 v = time", "+ * 2"]
    renamed = mismatch.renamed_instances(lines, cells)
    assert renamed == ["* deck", "Xa in mid vdd 0 copy_a", "Xb mid out vdd 0 copy_b scale=1",
                       "Xc out in vdd 0 pair_leaf", "Bsrc s 0 v = time", "+ * 2"]


@pytest.mark.parametrize("lines", [["Xa in mid vdd 0 pair_leaf"],
                                   ["Xa in mid vdd 0 pair_top", "Xb mid out vdd 0 pair_leaf"],
                                   ["Xa in mid vdd 0 pair_leaf", "Xb mid out vdd 0 pair_leaf",
                                    "XA in out vdd 0 pair_leaf"]])
def test_missing_wrong_or_repeated_instance_fails(lines):
    cells = {"xa": ("pair_leaf", "copy_a"), "xb": ("pair_leaf", "copy_b")}
    with pytest.raises(NetlistError):
        mismatch.renamed_instances(lines, cells)


# ---------------------------------------------------------------
# deserialiser start levels
# ---------------------------------------------------------------
DESER = Path(__file__).parent.parent / "circuits" / "khafe_deser.sp"


def test_start_levels_name_nets_of_the_deserialiser():
    subckts = mismatch.read_subckts([DESER])
    mismatch.check_deserialiser_start(subckts)
    nets = mismatch.subckt_nets(subckts["khafe_deser"])
    assert {"d", "ck4", "fam1", "k4b", "o3"} <= nets
    sets = mismatch.deserialiser_nodesets("xdesu3", "u3")
    assert "v(xdesu3.fam1)=0" in sets and "v(xdesu3.fas1)={vdd}" in sets
    assert "v(o2u3)=0" in sets


def test_renamed_deserialiser_node_fails(tmp_path):
    renamed = tmp_path / "khafe_deser.sp"
    renamed.write_text(DESER.read_text().replace("fam1", "fmaster1"))
    with pytest.raises(NetlistError, match="fam1"):
        mismatch.check_deserialiser_start(mismatch.read_subckts([renamed]))
    with pytest.raises(NetlistError):
        mismatch.check_deserialiser_start(mismatch.read_subckts([CASES / "mismatch_good.sp"]))


def test_schedule_without_search_keeps_the_untrimmed_bisection():
    steps = mismatch.schedule(5, search=False)
    assert [step.kind for step in steps] == ["untrimmed"] * 5
    assert {step.segment for step in steps} == {0}
    lines = mismatch.control_lines(3, VDD, steps)
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert sum(line.startswith("stop when") for line in lines) == 4
    assert not any("vcode" in line for line in lines)


# ---------------------------------------------------------------
# one deck a unit
# ---------------------------------------------------------------
@pytest.mark.parametrize("count, per_deck, sizes", [(21, 1, [1] * 21), (5, 2, [2, 2, 1]),
                                                    (3, None, [3]), (3, 7, [3])])
def test_units_split_into_decks_in_order(count, per_deck, sizes):
    units = mismatch.bench_units()[:count]
    groups = mismatch.deck_groups(units, per_deck)
    assert [len(group) for _, group in groups] == sizes
    assert [unit for _, group in groups for unit in group] == units
    suffixes = [suffix for suffix, _ in groups]
    assert len(set(suffixes)) == len(suffixes)
    assert suffixes[0] == ("" if per_deck is None else "_00")


@pytest.mark.parametrize("per_deck", [0, -1, 1.0, "1"])
def test_bad_deck_size_fails(per_deck):
    with pytest.raises(ValueError):
        mismatch.deck_groups(mismatch.bench_units()[:3], per_deck)
    with pytest.raises(ValueError):
        mismatch.deck_groups([], 1)


CIRCUITS = Path(__file__).parent.parent / "circuits"

# Stands in for ngspice: it answers every stop and segment of the deck's .control
# block, and gives each unit untrimmed 1.5 mV a seed, code seed + 10 and trimmed
# -seed/8 mV, read from the deck's unit comments. A seed in FAIL loses its op. It
# prints the operating point of an op deck, except for a seed in NOVALUES.
FAKE_NGSPICE = r"""#!/usr/bin/env python3
import re, sys
deck, log = sys.argv[2], sys.argv[4]
text = open(deck).read()
lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
values = re.search(r"print all > (\S+)", text)
if values:
    seed = re.search(r"\* unit 0: seed (\d+),", text).group(1)
    if seed not in NOVALUES:
        nodes = [f"{side}{bit}" for side in ("gp", "gn", "sp", "sn") for bit in range(5)]
        nodes += [f"nb{bit}" for bit in range(6)] + ["pfine", "pcoarse"]
        open(values.group(1), "w").write("".join(f"xtrimu0.{node} = 5.0e-01\n"
                                                 for node in nodes) + "qu0 = 0.0e+00\n")
    open(log, "w").write("No. of Data Rows : 1\n")
    sys.exit(0)
for number, match in enumerate(re.finditer(r"stop when time > (\S+)", text)):
    lines += [f"{number} : condition met: stop  when time > {match.group(1)}",
              "doAnalyses: pause requested", "", "simulation interrupted"]
for segment in re.findall(r'echo "mismatch_segment (\d+) ended', text):
    lines += ["No. of Data Rows : 100", f"mismatch_segment {segment} ended at 1E-09"]
for index, seed in re.findall(r"\* unit (\d+): seed (\d+),", text):
    if seed in FAIL:
        lines.append("Error: Transient op failed, timestep too small")
    lines.append(f"mismatch_unit {index} untrimmed_mv {1.5 * int(seed)} code "
                 f"{int(seed) + 10} trimmed_mv {-int(seed) / 8}")
lines.append("mismatch_done")
open(log, "w").write("\n".join(lines) + "\n")
"""


def fake_bench(tmp_path, monkeypatch, fail=(), no_values=()):
    binary = tmp_path / "bin"
    binary.mkdir()
    fake = binary / "ngspice"
    fake.write_text(FAKE_NGSPICE.replace("NOVALUES", repr({str(seed) for seed in no_values}))
                    .replace("FAIL", repr({str(seed) for seed in fail})))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    osdi = tmp_path / "pdk" / "asap7" / "models" / "osdi"
    osdi.mkdir(parents=True)
    (osdi / "bsimcmg.osdi").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    netlist = tmp_path / "cells.sp"
    netlist.write_text("".join(f".include {CIRCUITS / cell}.sp\n" for cell in
                               ("khafe_slicer", "khafe_dac", "khafe_vth", "khafe_sum",
                                "khafe_deser")))
    return netlist


def test_results_of_single_decks_come_back_in_unit_order(tmp_path, monkeypatch):
    netlist = fake_bench(tmp_path, monkeypatch)
    units = mismatch.bench_units()[:5]
    results = mismatch.run_units(tmp_path / "header.sp", netlist, tmp_path / "run", VDD, units,
                                 solver="sparse", per_deck=1)
    assert [result.unit for result in results] == units
    for result in results:
        assert result.untrimmed_mv == pytest.approx(1.5 * result.unit.seed)
        assert result.code == result.unit.seed + 10
        assert result.trimmed_mv == pytest.approx(-result.unit.seed / 8)
    decks = sorted((tmp_path / "run").glob("slicer_mismatch_*.sp"))
    assert len(decks) == 5
    for deck, unit in zip(decks, units):
        text = deck.read_text()
        assert sum(line.startswith("Xslc") for line in text.splitlines()) == 1
        assert f"seed {unit.seed}, {unit.slicer} slicer" in text
        assert ".options chgtol=1e-16" in text and "klu" not in text
        assert (unit.slicer == "mon") == ("Xvthu0" in text)


def test_one_failed_deck_fails_the_bench(tmp_path, monkeypatch):
    netlist = fake_bench(tmp_path, monkeypatch, fail=[3])
    with pytest.raises(SpiceError, match="seed 3 mon"):
        mismatch.run_units(tmp_path / "header.sp", netlist, tmp_path / "run", VDD,
                           mismatch.bench_units()[:5], solver="sparse", per_deck=1)



# ---------------------------------------------------------------
# operating point starts
# ---------------------------------------------------------------
def test_op_values_are_read_without_branches_and_internal_nodes():
    text = ("anu0 = 3.373805e-01\nXTRIMU0.pfine = 4.409790e-01\n"
            "vcode0u0#branch = -1.2e-09\nn.xtrimu0.nmirn2#di = 6.9e-01\n\n")
    assert mismatch.read_op_values(text) == {"anu0": pytest.approx(0.3373805),
                                             "xtrimu0.pfine": pytest.approx(0.440979)}


@pytest.mark.parametrize("text", ["", "vdd 7.0e-01\n", "vdd = seven\n", "vdd = nan\n",
                                  " = 0.7\n", "a = 1 = 2\n", "x#branch = 1e-9\n"])
def test_garbled_op_values_fail(text):
    with pytest.raises(ValueError):
        mismatch.read_op_values(text)


def test_trim_biases_follow_the_sign_passes():
    subckts = mismatch.read_subckts([CIRCUITS / "khafe_dac.sp"])
    assert mismatch.trim_biases(subckts) == ["pfine"] * 3 + ["pcoarse"] * 2
    with pytest.raises(NetlistError):
        mismatch.trim_biases(mismatch.read_subckts([CASES / "mismatch_good.sp"]))


def test_renamed_sign_pass_fails(tmp_path):
    renamed = tmp_path / "khafe_dac.sp"
    renamed.write_text((CIRCUITS / "khafe_dac.sp").read_text().replace("Npsb3 ", "Npsx3 "))
    with pytest.raises(NetlistError, match="npsb3"):
        mismatch.trim_biases(mismatch.read_subckts([renamed]))


# levels of one trim DAC at code 32, each distinct so that a swapped rule shows
START = {"xtrimu0.pfine": 0.44, "xtrimu0.pcoarse": 0.26, "xtrimu0.vcm": 0.34,
         **{f"xtrimu0.nb{bit}": 0.69 for bit in range(5)}, "xtrimu0.nb5": 0.01,
         **{f"xtrimu0.gp{bit}": 0.695 for bit in range(5)},
         **{f"xtrimu0.gn{bit}": 0.698 for bit in range(5)},
         **{f"xtrimu0.sp{bit}": (0.44 if bit < 3 else 0.26) for bit in range(5)},
         **{f"xtrimu0.sn{bit}": 0.65 for bit in range(5)},
         "b0u0": 0.0, "vdd": 0.7, "xslcu0.tail": 0.33}
BIASES = ["pfine"] * 3 + ["pcoarse"] * 2


def expected_start(code):
    """Start levels of the switch nodes by their switch states at a code."""
    bits = [(code >> bit) & 1 for bit in range(6)]
    levels = {f"xtrimu0.nb{bit}": 0.01 if bits[bit] else 0.69 for bit in range(6)}
    for bit in range(5):
        bias = 0.44 if bit < 3 else 0.26
        for side, sign, on in (("p", bits[5], bits[bit]), ("n", 1 - bits[5], 1 - bits[bit])):
            levels[f"xtrimu0.g{side}{bit}"] = bias if sign and on else 0.698
            levels[f"xtrimu0.s{side}{bit}"] = 0.65 if on and not sign else bias
    return levels


@pytest.mark.parametrize("code", [32, 16, 48, 0, 63, 31, 5, 58])
def test_trim_starts_follow_the_code(tmp_path, code):
    sources = {"b0u0", "vdd"}
    lines = mismatch.start_nodesets(START, 1, BIASES, sources)
    fixed = [line for line in lines if line.startswith(".nodeset") and "{" not in line]
    assert {line.split("(")[1].split(")")[0] for line in fixed} == {
        "xtrimu0.pfine", "xtrimu0.pcoarse", "xtrimu0.vcm", "xslcu0.tail"}
    nodes = [name.split(".")[1] for name in START if name.startswith("xtrimu0.")]
    deck = ["trim starts", "V1 vdd 0 0.7", ".subckt dac",
            *[f"R{node} {node} 0 1meg" for node in nodes], ".ends", "xtrimu0 dac",
            ".subckt slicer", "Rtail tail 0 1meg", ".ends", "xslcu0 slicer", *lines, ".control",
            f"alterparam codeu0 = {code}", "reset", "listing expand", "op", ".endc", ".end"]
    (tmp_path / "starts.sp").write_text("\n".join(deck) + "\n")
    finished = subprocess.run(["ngspice", "-b", "starts.sp"], cwd=tmp_path,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert finished.returncode == 0
    listed = {}
    for line in finished.stdout.splitlines():
        if ".nodeset v(" in line:
            node = line.split("v(")[1].split(")")[0]
            listed[node] = float(line.split("=")[-1])
    expected = expected_start(code)
    assert set(expected) <= set(listed)
    for node, level in expected.items():
        assert listed[node] == pytest.approx(level), node


def test_missing_trim_node_fails():
    start = {name: value for name, value in START.items() if name != "xtrimu0.sn3"}
    with pytest.raises(NetlistError, match="sn3"):
        mismatch.start_nodesets(start, 1, BIASES, set())


def test_seeded_control_sets_each_code_before_each_reset():
    steps = mismatch.schedule()
    lines = mismatch.control_lines(2, VDD, steps, seeded=True)
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    segments = len({step.segment for step in steps})
    assert len(resets) == segments - 1
    for index in resets:
        assert lines[index - 4:index] == ["  let c = code[k]", "  alterparam codeu$&k = $&c",
                                          "  let k = k + 1", "end"]
    assert not any("alterparam" in line for line in mismatch.control_lines(2, VDD, steps))


def test_seeded_units_start_every_transient_from_their_op(tmp_path, monkeypatch):
    netlist = fake_bench(tmp_path, monkeypatch)
    units = mismatch.bench_units()[:3]
    results = mismatch.run_units(tmp_path / "header.sp", netlist, tmp_path / "run", VDD, units,
                                 solver="sparse", per_deck=1, seeded=True)
    assert [(result.unit, result.code) for result in results] == [
        (unit, unit.seed + 10) for unit in units]
    for number in range(3):
        op = (tmp_path / "run" / f"slicer_mismatch_{number:02d}_op.sp").read_text()
        assert "noopiter" in op and "print all > slicer_mismatch_" in op and "tran " not in op
        bench = (tmp_path / "run" / f"slicer_mismatch_{number:02d}.sp").read_text()
        assert ".nodeset v(xtrimu0.pfine)=0.5" in bench and ".nodeset v(qu0)=0" in bench
        assert "noopiter" not in bench and "alterparam codeu$&k" in bench
        assert ".param codeu0=32" in bench


def test_op_without_node_voltages_fails(tmp_path, monkeypatch):
    netlist = fake_bench(tmp_path, monkeypatch, no_values=[2])
    with pytest.raises(SpiceError, match="seed 2 odd.*no node voltages"):
        mismatch.run_units(tmp_path / "header.sp", netlist, tmp_path / "run", VDD,
                           mismatch.bench_units()[:3], solver="sparse", per_deck=1, seeded=True)


def test_solver_names():
    assert mismatch.deck_options("klu").startswith(".options klu ")
    assert "klu" not in mismatch.deck_options("sparse")
    with pytest.raises(ValueError):
        mismatch.deck_options("kul")

# ---------------------------------------------------------------
# test_rtl_reset.py    reset test of the logic in Icarus
# ---------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches" / "logic" / "reset.py")
reset = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(reset)


# ---------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------
def test_every_flop_reset_gives_no_unknown(tmp_path):
    unknown, checked, details = reset.run([CASES / "rtl_reset_counter.sv"],
                                          ["rtl_reset_counter"], tmp_path)
    assert unknown == 0
    assert checked == 4          # two outputs, in reset and after it
    assert details == []


def test_counter_without_reset_counts_once(tmp_path):
    unknown, checked, details = reset.run([CASES / "rtl_reset_counter_unreset.sv"],
                                          ["rtl_reset_counter"], tmp_path)
    assert unknown == 1
    assert checked == 4
    assert len(details) == 2     # in reset and after it
    assert all("rtl_reset_counter.count" in line for line in details)


def test_register_read_sweep_finds_the_one_unreset_register(tmp_path):
    unknown, checked, details = reset.run([CASES / "rtl_reset_registers.sv"],
                                          ["rtl_reset_registers"], tmp_path)
    assert unknown == 1
    assert checked == 2 + 4      # rdata twice, then four addresses
    assert details == [line for line in details if "address_2 " in line]


def test_logic_reset_is_clean(tmp_path):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    unknown, checked, _ = reset.run(sources, list(reset.TOPS), tmp_path)
    assert unknown == 0
    assert checked > 2 * 256


# ---------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------
def test_missing_source_fails(tmp_path):
    with pytest.raises(reset.BenchError):
        reset.run([CASES / "no_such_file.sv"], ["rtl_reset_counter"], tmp_path)


def test_missing_top_fails(tmp_path):
    with pytest.raises(reset.BenchError):
        reset.run([CASES / "rtl_reset_counter.sv"], ["nokit_top"], tmp_path)


def test_garbled_source_fails(tmp_path):
    garbled = tmp_path / "garbled.sv"
    garbled.write_text("module rtl_reset_counter (input logic clk\n")
    with pytest.raises(reset.BenchError):
        reset.run([garbled], ["rtl_reset_counter"], tmp_path)


def test_log_without_end_fails():
    with pytest.raises(reset.BenchError):
        reset.count_unknowns("unknown rtl.count in_reset xxxx\n")


def test_log_with_wrong_count_fails():
    log = "unknown rtl.count in_reset xxxx\nreset_test_end checked=4 unknown=2\n"
    with pytest.raises(reset.BenchError):
        reset.count_unknowns(log)


def test_log_with_two_ends_fails():
    log = "reset_test_end checked=4 unknown=0\nreset_test_end checked=4 unknown=0\n"
    with pytest.raises(reset.BenchError):
        reset.count_unknowns(log)


def test_log_with_garbled_line_fails():
    log = "unknown a.x\nreset_test_end checked=4 unknown=1\n"
    with pytest.raises(reset.BenchError):
        reset.count_unknowns(log)


def test_log_counts_distinct_outputs_in_both_orders():
    lines = ["unknown a.x in_reset x", "unknown b.y after_reset x", "unknown a.x after_reset x",
             "unknown a.rdata address_3 x", "unknown a.rdata address_4 x"]
    end = "reset_test_end checked=9 unknown=5"
    first = "\n".join(lines + [end]) + "\n"
    second = "\n".join(lines[::-1] + [end]) + "\n"
    assert reset.count_unknowns(first)[0] == reset.count_unknowns(second)[0] == 4

# ---------------------------------------------------------------
# test_crossings.py    crossed corners and the figures read back
# ---------------------------------------------------------------
import shutil
import tomllib
from pathlib import Path

import pytest

from khafe import crossings
from khafe.crossings import CrossingError

CASES = Path(__file__).parent / "cases"

# unequal on every field, so that a swapped corner or field shows
LIMITS = {"corner": [
    {"name": "tt", "process": "tt", "vdd": 0.70, "temp": 25,
     "params": {"rscale": 1.0, "cscale": 1.0, "ffe_wire": 1}},
    {"name": "ss", "process": "ss", "vdd": 0.66, "temp": 110,
     "params": {"rscale": 1.2, "cscale": 1.1, "ffe_wire": 1}},
    {"name": "ff", "process": "ff", "vdd": 0.74, "temp": -5,
     "params": {"rscale": 0.8, "cscale": 0.9, "ffe_wire": 1}},
]}


# ---------------------------------------------------------------
# corners
# ---------------------------------------------------------------
def test_crossings_take_each_end_from_the_locked_corners():
    corners = {corner["name"]: corner for corner in crossings.crossings(LIMITS)}
    assert list(corners) == ["ss_cold", "ff_hot_low", "ss_passives_low", "ff_passives_high"]

    cold = corners["ss_cold"]
    assert (cold["process"], cold["vdd"], cold["temp"]) == ("ss", 0.66, -5)
    assert cold["params"] == {"rscale": 1.2, "cscale": 1.1, "ffe_wire": 1}

    hot = corners["ff_hot_low"]
    assert (hot["process"], hot["vdd"], hot["temp"]) == ("ff", 0.66, 110)
    assert hot["params"] == {"rscale": 0.8, "cscale": 0.9, "ffe_wire": 1}

    slow = corners["ss_passives_low"]
    assert (slow["process"], slow["vdd"], slow["temp"]) == ("ss", 0.66, 110)
    assert slow["params"] == {"rscale": 0.8, "cscale": 0.9, "ffe_wire": 1}

    fast = corners["ff_passives_high"]
    assert (fast["process"], fast["vdd"], fast["temp"]) == ("ff", 0.74, -5)
    assert fast["params"] == {"rscale": 1.2, "cscale": 1.1, "ffe_wire": 1}


def test_crossings_leave_the_locked_table_alone():
    before = repr(LIMITS)
    crossings.crossings(LIMITS)
    assert repr(LIMITS) == before


def test_crossings_refuse_a_missing_corner():
    with pytest.raises(CrossingError):
        crossings.crossings({"corner": LIMITS["corner"][:2]})


def test_config_reads_back_as_written():
    corners = crossings.crossings(LIMITS)
    table = tomllib.loads(crossings.config_text(corners, "build/cross/input_ac.sp"))
    assert table["include"] == "signoff/khafe.toml"
    assert table["bench"][0]["deck"] == "build/cross/input_ac.sp"
    assert table["corner"] == corners


def test_input_deck_loses_its_temperature_and_finds_the_circuits():
    text = crossings.input_deck((CASES / "crossings_input_deck.sp").read_text(), "/root/circuits")
    assert ".temp" not in text
    assert ".include /root/circuits/khafe_term.sp" in text
    assert "../circuits" not in text
    assert text.splitlines()[0].startswith("khafe input AC bench")


def test_input_deck_refuses_a_deck_without_its_own_temperature():
    text = (CASES / "crossings_input_deck.sp").read_text().replace(".temp 25\n", "")
    with pytest.raises(CrossingError):
        crossings.input_deck(text, "/root/circuits")


# ---------------------------------------------------------------
# figures
# ---------------------------------------------------------------
def test_figures_read_known_values():
    text = (CASES / "crossings_delay_log.txt").read_text()
    found = crossings.figures(text, ["input_gain", "droop_db", "cpu_minutes"])
    assert found == {"input_gain": -0.9415, "droop_db": 1.20483, "cpu_minutes": 0.612}


def test_figures_refuse_a_missing_name():
    text = (CASES / "crossings_delay_log.txt").read_text()
    with pytest.raises(CrossingError):
        crossings.figures(text, ["input_gain", "step_max_ps"])


def test_figures_refuse_a_garbled_value():
    text = (CASES / "crossings_delay_log.txt").read_text().replace("-0.9415", "-0.94.15")
    with pytest.raises(CrossingError):
        crossings.figures(text, ["input_gain"])


def test_figures_refuse_two_differing_values():
    text = (CASES / "crossings_delay_log.txt").read_text() + "droop_db = 0.9\n"
    with pytest.raises(CrossingError):
        crossings.figures(text, ["droop_db"])


def test_verdicts_follow_the_signoff_lines():
    text = (CASES / "crossings_delay_printed.txt").read_text()
    assert crossings.verdicts(text) == {"tap_delay_low": (True, "at most 55"),
                                        "tap_delay_droop": (False, "at most 1"),
                                        "ffe_linearity": (True, "at most 10")}


def test_row_values_read_known_values_and_refuse_a_garbled_one():
    values = crossings.row_values(CASES / "crossings_delay_values.csv")
    assert values == {"tap_delay_low": 24.0871, "tap_delay_droop": 1.20483, "ffe_linearity": 8.12}
    with pytest.raises(CrossingError):
        crossings.row_values(CASES / "crossings_values_garbled.csv")


def test_within_holds_each_end():
    assert crossings.within(1.0, 0.95, 1.05)
    assert not crossings.within(0.94, 0.95, 1.05)
    assert not crossings.within(1.06, 0.95, 1.05)
    assert crossings.within(-3.0, None, None)
    assert not crossings.within(1.2, None, 1.0)
    assert not crossings.within(0.8, 1.0, None)


# ---------------------------------------------------------------
# table
# ---------------------------------------------------------------
def delay_runs(folder, corners, gains):
    """A delay run at each crossing from the cases, with the input gain of each."""
    (folder / "logs").mkdir(parents=True)
    printed = (CASES / "crossings_delay_printed.txt").read_text()
    log = (CASES / "crossings_delay_log.txt").read_text()
    for corner, gain in zip(corners, gains):
        run = folder / f"delay_{corner}"
        (run / "spec" / "delay" / corner).mkdir(parents=True)
        shutil.copy(CASES / "crossings_delay_values.csv", run / "spec" / "values.csv")
        (run / "spec" / "delay" / corner / "run.log").write_text(log.replace("-0.9415", gain))
        (folder / "logs" / f"delay_{corner}.txt").write_text(printed)


def test_table_marks_each_miss_and_the_gain_in_magnitude(tmp_path):
    corners = crossings.crossings(LIMITS)
    names = [corner["name"] for corner in corners]
    delay_runs(tmp_path, names, ["-0.9415", "1.02", "-1.02", "0.9415"])
    lines, misses, failures = crossings.table(tmp_path, corners, ["delay"])
    assert failures == []
    gain = next(line for line in lines if line.startswith("input_gain"))
    assert gain.split()[6:] == ["-0.9415", "MISS", "1.02", "-1.02", "0.9415", "MISS"]
    droop = next(line for line in lines if line.startswith("tap_delay_droop"))
    assert droop.count("MISS") == 4
    assert misses == 4 + 2


def test_table_fails_a_run_that_left_no_log(tmp_path):
    corners = crossings.crossings(LIMITS)
    names = [corner["name"] for corner in corners]
    delay_runs(tmp_path, names, ["-1.0"] * 4)
    shutil.rmtree(tmp_path / f"delay_{names[2]}")
    (tmp_path / "logs" / f"delay_{names[2]}.txt").write_text(
        "SIGNOFF ERROR: the deck of bench delay never uses {rscale}\n")
    lines, misses, failures = crossings.table(tmp_path, corners, ["delay"])
    assert len(failures) == 1 and "never uses" in failures[0]
    assert "failed" in next(line for line in lines if line.startswith("tap_delay_low"))


def test_table_fails_a_row_without_a_verdict(tmp_path):
    corners = crossings.crossings(LIMITS)
    names = [corner["name"] for corner in corners]
    delay_runs(tmp_path, names, ["-1.0"] * 4)
    log = tmp_path / "logs" / f"delay_{names[0]}.txt"
    log.write_text(log.read_text().replace("row ffe_linearity", "row_ffe_linearity"))
    _, _, failures = crossings.table(tmp_path, corners, ["delay"])
    assert len(failures) == 1 and "ffe_linearity" in failures[0]

# ---------------------------------------------------------------------------
# test_wiretable.py    margin table and clock phase table from lane runs
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from khafe import wiretable

CASES = Path(__file__).parent / "cases"
GOOD = (CASES / "lane_log_good.txt").read_text()
COMMAND = "signoff sim signoff/khafe.toml lane --corner tt,ss,ff --at ffe_wire=1,2 -j 3"


def with_figures(text, **figures):
    for name, value in figures.items():
        text, count = re.subn(rf"(?m)^{name} = .*$", f"{name} = {value}", text)
        assert count == 1
    return text


def add_run(root, corner, log, **params):
    name = "_".join([corner] + [f"{key}_{value}" for key, value in params.items()])
    folder = root / "runs" / "spec" / "lane" / name
    folder.mkdir(parents=True)
    header = [f"* {corner} " + " ".join(f"{key}={value}" for key, value in params.items()),
              ".temp 25", ".param vdd=0.7", ".param rscale=1.0", ".param cscale=1.0"]
    header += [f".param {key}={value}" for key, value in params.items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "command.log").write_text(log)
    return folder


def stamp(root, commit="1f80e66", command=COMMAND):
    root.mkdir(parents=True, exist_ok=True)
    (root / "commit").write_text(commit + "\n")
    (root / "command").write_text(command + "\n")


def study(root, log=GOOD, skip=()):
    """Six runs; each carries its own eye height (corner index, wire) and delay code."""
    stamp(root)
    for index, corner in enumerate(wiretable.CORNERS):
        for wire in (1, 2):
            if (corner, wire) in skip:
                continue
            text = with_figures(log, eye_height_mv=f"{40 + 10 * index + wire}.04",
                                code_delay=3 * index + wire)
            add_run(root, corner, text, ffe_wire=f"{wire}.0")
    return root


def table_rows(text):
    """Cells of the list-table, row by row."""
    rows, row = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            row = [line[7:]]
            rows.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:])
        elif line.strip() == "-" and row is not None:
            row.append("")
    return rows


# ---------------------------------------------------------------------------
# Reading a bench log
# ---------------------------------------------------------------------------

def test_figures_of_a_known_log():
    figures = wiretable.read_figures(CASES / "lane_log_good.txt",
                                     ["eye_height_mv", "margin_ui", "code_tap2", "errors"])
    assert figures == {"eye_height_mv": 52.3132, "margin_ui": 0.503906, "code_tap2": -10,
                       "errors": 0}


def test_margin_is_not_taken_from_its_even_or_odd_line():
    figures = wiretable.read_figures(CASES / "lane_log_good.txt", ["margin_ui"])
    assert figures["margin_ui"] == 0.503906


@pytest.mark.parametrize("case, name", [("lane_log_garbled.txt", "eye_width_ui"),
                                        ("lane_log_missing.txt", "margin_ui"),
                                        ("lane_log_nan.txt", "eye_height_mv")])
def test_missing_or_garbled_figure_fails(case, name):
    with pytest.raises(ValueError, match=name):
        wiretable.read_figures(CASES / case, [name])


def test_figure_printed_twice_with_two_values_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(GOOD + "errors = 2\n")
    with pytest.raises(ValueError, match="errors"):
        wiretable.read_figures(log, ["errors"])


# ---------------------------------------------------------------------------
# Margin table
# ---------------------------------------------------------------------------

def test_margin_table_places_every_run_in_its_column(tmp_path):
    text = wiretable.margin_table(study(tmp_path), "generator")
    rows = table_rows(text)
    assert rows[0][2:] == ["tt, wire ×1", "tt, wire ×2", "ss, wire ×1", "ss, wire ×2",
                           "ff, wire ×1", "ff, wire ×2"]
    figures = {row[0]: row[1:] for row in rows[1:]}
    assert figures["Eye height at the slicer input"] == [
        "mVppd", "41.0", "42.0", "51.0", "52.0", "61.0", "62.0"]
    assert figures["Trained delay code"] == ["", "1", "2", "4", "5", "7", "8"]
    assert figures["Eye width at the slicer input"][1:] == ["0.80"] * 6
    assert figures["Sampling instant from the eye centre, even"][1] == "0.006"
    assert figures["Sampling instant from the eye centre, odd"][1] == "0.059"
    assert figures["Timing margin at 1e-12 (model)"][1] == "0.50"
    assert figures["Trained main tap (tap 1)"][1] == "12"
    assert figures["Bits compared"][1:] == ["272"] * 6


def test_margin_table_names_its_generator_and_run_first(tmp_path):
    text = wiretable.margin_table(study(tmp_path), "generator")
    first = text.splitlines()[:7]
    assert first[2].endswith("generated")
    assert first[4].strip() == "Written by generator from the lane runs of commit 1f80e66"
    assert first[5].strip() == f"(make wirestudy: {COMMAND})."
    assert COMMAND in text.split("\n\n")[-1]


def test_margin_table_is_valid_restructuredtext(tmp_path):
    docutils = pytest.importorskip("docutils.core")
    text = wiretable.margin_table(study(tmp_path), "generator")
    warnings = []
    html = docutils.publish_string(text, writer_name="html",
                                   settings_overrides={"report_level": 2, "halt_level": 5,
                                                       "warning_stream": _Collect(warnings)})
    assert not warnings
    assert html.count(b"<tr") == 1 + len(wiretable.LANE_ROWS)


class _Collect:
    def __init__(self, into):
        self.into = into

    def write(self, text):
        self.into.append(text)


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="ff, ffe_wire 2"):
        wiretable.margin_table(study(tmp_path, skip=[("ff", 2)]), "generator")


def test_run_given_twice_fails(tmp_path):
    root = study(tmp_path)
    add_run(root, "ss", GOOD, ffe_wire="2", extra="1")
    with pytest.raises(ValueError, match="2 lane runs"):
        wiretable.margin_table(root, "generator")


def test_garbled_figure_in_one_run_fails(tmp_path):
    log = (CASES / "lane_log_garbled.txt").read_text()
    root = study(tmp_path)
    (root / "runs" / "spec" / "lane" / "ss_ffe_wire_2.0" / "command.log").write_text(log)
    with pytest.raises(ValueError, match="eye_width_ui"):
        wiretable.margin_table(root, "generator")


def test_code_that_is_not_a_whole_number_fails(tmp_path):
    root = study(tmp_path, log=with_figures(GOOD, code_tap1="12.5"))
    with pytest.raises(ValueError, match="code_tap1"):
        wiretable.margin_table(root, "generator")


def test_run_folder_without_a_log_fails(tmp_path):
    root = study(tmp_path)
    (root / "runs" / "spec" / "lane" / "tt_ffe_wire_1.0" / "command.log").unlink()
    with pytest.raises(ValueError, match="command.log"):
        wiretable.margin_table(root, "generator")


@pytest.mark.parametrize("commit, command", [("", COMMAND), ("not a commit", COMMAND),
                                             ("1f80e66", "make wirestudy")])
def test_garbled_stamp_fails(tmp_path, commit, command):
    root = study(tmp_path)
    stamp(root, commit, command)
    with pytest.raises(ValueError):
        wiretable.margin_table(root, "generator")


def test_main_fails_and_leaves_the_table_alone(tmp_path):
    root = study(tmp_path / "study", skip=[("tt", 1)])
    output = tmp_path / "table.rst"
    output.write_text("earlier table\n")
    assert wiretable.main([str(root), str(output)]) == 1
    assert output.read_text() == "earlier table\n"
    assert wiretable.main([str(study(tmp_path / "whole")), str(output)]) == 0
    assert "Written by python3 -m khafe.wiretable from" in output.read_text().splitlines()[4]


# ---------------------------------------------------------------------------
# Clock phase table
# ---------------------------------------------------------------------------

def phases(root, skip=()):
    stamp(root, "2a3b4c5", "signoff sim signoff/khafe.toml lane --corner ss,ff")
    for corner, shift in (("ss", 0), ("ff", 10)):
        for phase, edge, delay in (("0.25", "35.625", 6), ("0.5", "51.25", 4)):
            if (corner, phase) in skip:
                continue
            add_run(root, corner, with_figures(GOOD, clock_edge_ps=edge, code_delay=delay + shift),
                    clock_phase=phase, ffe_wire="1.0")
    return root


def test_phase_table_puts_each_phase_in_its_column(tmp_path):
    reference = study(tmp_path / "study")
    text = wiretable.phase_table(phases(tmp_path / "phases"), "generator", reference)
    rows = table_rows(text)
    assert rows[0][2:] == ["ss, phase 0 (1f80e66)", "ss, phase 0.25 UI", "ss, phase 0.5 UI",
                           "ff, phase 0 (1f80e66)", "ff, phase 0.25 UI", "ff, phase 0.5 UI"]
    figures = {row[0]: row[1:] for row in rows[1:]}
    assert figures["First rising edge of the bench clock"][:4] == ["ps", "20.00", "35.62", "51.25"]
    assert figures["Trained delay code"] == ["", "4", "6", "4", "7", "16", "14"]
    assert figures["Eye height at the slicer input"][1] == "51.0"
    assert "commit 2a3b4c5" in text.splitlines()[4]


def test_phase_table_without_a_phase_fails(tmp_path):
    with pytest.raises(ValueError, match="clock_phase 0.5"):
        wiretable.phase_table(phases(tmp_path, skip=[("ff", "0.5")]), "generator")

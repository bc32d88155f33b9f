# ---------------------------------------------------------------------------
# test_model_tables.py    phase, DAC and noise tables and the FFE transfer
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from khafe import mismatch
from khafe.model import ac, channel, tables
from khafe.model.tables import UI

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------------------
# Phase tables
# ---------------------------------------------------------------------------

def test_phase_table_good():
    table = tables.parse_phase_table((CASES / "model_phase_good.txt").read_text())
    assert sorted(table) == ["data_even", "data_odd", "monitor"]
    even = table["data_even"]
    assert even.shape == (2, 64)
    assert even[0, 0] == pytest.approx(243.0e-12)
    assert even[0, 63] == pytest.approx((243.0 + 1.9 * 63) * 1e-12)
    # select 1 at a code between the measured ones: one UI plus the measured 0.4 ps
    assert even[1, 10] == pytest.approx(even[0, 10] + UI + 0.4e-12)
    assert table["data_odd"][0, 0] - even[0, 0] == pytest.approx(62.5e-12)
    assert table["monitor"][1, 32] == pytest.approx(371.5e-12)


def test_phase_table_garbled_fails():
    with pytest.raises(ValueError, match="unreadable"):
        tables.parse_phase_table((CASES / "model_phase_garbled.txt").read_text())


def test_phase_table_missing_line_fails():
    with pytest.raises(ValueError, match="misses 1 lines"):
        tables.parse_phase_table((CASES / "model_phase_missing.txt").read_text())


def test_phase_table_duplicate_empty_and_wild_fail():
    text = (CASES / "model_phase_good.txt").read_text()
    wild = text.replace("khafe_phase_table data_even 0 40 319.000",
                        "khafe_phase_table data_even 0 40 4.0E+13")
    assert wild != text
    with pytest.raises(ValueError, match="outside"):
        tables.parse_phase_table(wild)
    with pytest.raises(ValueError, match="twice"):
        tables.parse_phase_table(text + "\nkhafe_phase_table monitor 0 5 260.0\n")
    with pytest.raises(ValueError):
        tables.parse_phase_table("")


def test_phase_body_takes_the_corner():
    deck = "\n".join(["Khafe phase bench", ".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm",
                      ".param vdd=0.7 rscale=1 cscale=1 ffe_wire=1",
                      ".include ../circuits/khafe_phase.sp", ".temp 25",
                      ".param vcm=0.35 vsw=0.2", "Vdd vdd 0 {vdd}", ".end"])
    body = tables.phase_body(deck, "/run/header.spice", "/run/netlist.spice").splitlines()
    assert body[:3] == ["Khafe phase bench", ".include /run/header.spice",
                        ".include /run/netlist.spice"]
    assert ".param vcm=0.35 vsw=0.2" in body
    assert not any("7nm_TT" in line or "khafe_phase.sp" in line or line.startswith(".temp")
                   or "rscale" in line for line in body)


def test_phase_body_takes_the_lane_draw(tmp_path):
    from khafe import phasedeck
    cells = {name: (cell, f"{cell}_copy_{name}") for name, (cell, _) in tables.PHASE_DRAW.items()}
    draw = mismatch.Draw(tmp_path / "phase_mismatch.sp", cells)
    deck = phasedeck.deck_text(table_only=True)
    body = tables.phase_body(deck, "h.spice", "n.spice", draw).splitlines()
    assert body[3] == f".include {draw.path}"
    instances = {line.split()[0].lower(): line.split()[-1] for line in body
                 if line.startswith("X")}
    assert instances == {**{name: copy for name, (_, copy) in cells.items()},
                         "xckrx": "khafe_clkrx"}
    assert sum(line.startswith("+") for line in body) == deck.count("\n+")
    assert all(path == f"xrx.{name}" for name, (_, path) in tables.PHASE_DRAW.items())


def test_receiver_decks_take_the_lane_draw(tmp_path):
    cells = {name: (cell, f"{cell}_copy_{name}") for name, (cell, _) in ac.RECEIVER_DRAW.items()}
    draw = mismatch.Draw(tmp_path / "receiver_mismatch.sp", cells)
    assert ac.RECEIVER_DRAW["xs1"][1] == "xrx.xsodd"
    for deck in (tables.noise_deck("h", "n", 0.7, "noise.txt", draw=draw),
                 tables.pulse_deck("h", "n", 0.7, 8, "pulse.txt", draw=draw),
                 tables.ffe_deck("h", "n", tmp_path, 0.7, [8], draw),
                 channel.channel_deck("h", "n", "channel.txt", 0.7, draw)):
        lines = deck.splitlines()
        assert f".include {draw.path}" in lines
        ends = [line.split()[-1] for line in lines if line.startswith("X")
                and line.split()[0].lower() in cells]
        assert sorted(ends) == sorted(copy for _, copy in cells.values())
        assert not any(line.split() and line.split()[-1] in ("khafe_term", "khafe_ffe",
                                                             "khafe_slicer") for line in lines)


def test_receiver_decks_without_a_draw_stay_nominal():
    lines = tables.noise_deck("h", "n", 0.7, "noise.txt").splitlines()
    assert not any("mismatch" in line for line in lines)
    assert sum(line.endswith(" khafe_slicer") for line in lines) == 3


# ---------------------------------------------------------------------------
# DAC tables from the slicer's operating points
# ---------------------------------------------------------------------------

def slicer_log(path, gain_sign=1, drop=None, extra=""):
    """Pins draw 44 uA; 2 mV of input moves 1 uA; DAC bit b gives 2^b uA (threshold 1.5x)."""
    lines = ["khafe_slicer_op zero -44e-6 -44e-6",
             f"khafe_slicer_op gain {-44.5e-6 if gain_sign > 0 else -43.5e-6} "
             f"{-43.5e-6 if gain_sign > 0 else -44.5e-6}"]
    for name, scale in (("trim", 1.0), ("threshold", 1.5)):
        for bit in range(5):
            current = scale * 1e-6 * 2 ** bit
            lines.append(f"khafe_slicer_op {name}_up_{bit} {-44e-6 + current} -44e-6")
            lines.append(f"khafe_slicer_op {name}_down_{bit} -44e-6 {-44e-6 + current}")
    lines.append("khafe_slicer_noise 7.5e-09")
    lines = [line for line in lines if drop is None or drop not in line]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_dac_tables_by_hand(tmp_path):
    trim, threshold, density = tables.slicer_tables(slicer_log(tmp_path / "a.log"))
    # 0.5 uA a mV of input, so bit b moves the trip point 2^(b+1) mV
    assert trim[63] == pytest.approx(62.0)
    assert trim[0] == pytest.approx(-62.0)
    assert trim[32] == trim[31] == 0.0
    assert trim[40] == pytest.approx(16.0)
    assert trim[20] == pytest.approx(-22.0)
    assert threshold[63] == pytest.approx(93.0)
    assert np.all(np.diff(trim) >= 0)
    assert density == pytest.approx(7.5e-9)


def test_dac_tables_fail_on_bad_logs(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        tables.slicer_tables(slicer_log(tmp_path / "b.log", drop="trim_up_3"))
    with pytest.raises(ValueError, match="no gain"):
        tables.slicer_tables(slicer_log(tmp_path / "c.log", gain_sign=-1))
    with pytest.raises(ValueError, match="unreadable"):
        tables.slicer_tables(slicer_log(tmp_path / "d.log", extra="khafe_slicer_op zero 1\n"))
    with pytest.raises(ValueError, match="noise"):
        tables.slicer_tables(slicer_log(tmp_path / "e.log", drop="noise"))


# ---------------------------------------------------------------------------
# Noise in the slicer's window
# ---------------------------------------------------------------------------

def test_white_noise_in_the_window(tmp_path):
    density = 5e-9
    f = np.geomspace(tables.NOISE_START, tables.NOISE_STOP, 2001)
    path = tmp_path / "noise.txt"
    rows = "\n".join(f"{x:.9e} {density:.6e}" for x in f)
    path.write_text(" frequency onoise_spectrum\n" + rows + "\n")
    # the integral of sinc^2 (f T) over f > 0 is 1 / (2 T)
    expected = density * np.sqrt(1 / (2 * tables.INTEGRATION))
    assert tables.noise_rms(path) == pytest.approx(expected, rel=0.03)
    path.write_text(" frequency onoise_spectrum\n1e9 nan\n2e9 1e-9\n")
    with pytest.raises(ValueError):
        tables.noise_rms(path)


# ---------------------------------------------------------------------------
# FFE transfer and the summing load
# ---------------------------------------------------------------------------

def test_uniform_grid_keeps_sign_and_delay():
    coarse = tables.tap_grid()
    f = np.linspace(0, 64e9, 1281)
    delay = 120e-12
    h = -0.6 * np.exp(-2j * np.pi * coarse * delay)
    out = tables.to_uniform(coarse, h, f)
    assert out[0].real == pytest.approx(-0.6)
    inside = (f > 1e9) & (f < 39e9)
    assert np.allclose(out[inside], -0.6 * np.exp(-2j * np.pi * f[inside] * delay), atol=1e-3)


def test_summing_load_scales_the_gain():
    reference = tables.reference_tables()
    # every array at full code adds 0.1 to the summing admittance of 1
    reference.load_on = 1.1 * np.ones_like(reference.load_on)
    one = reference.summing_transfer(0, [0, 31, 0, 0, 0])[0]
    three = reference.summing_transfer(0, [31, 31, -31, 0, 0])[0]
    assert one.real == pytest.approx(1 / 1.1)
    assert three.real == pytest.approx((1 + 1 - 1) / 1.3)
    with pytest.raises(ValueError):
        reference.summing_transfer(40, [0, 31, 0, 0, 0])


def test_tables_round_trip(tmp_path):
    reference = tables.reference_tables(noise_mv=1.25)
    reference.save(tmp_path / "t.npz")
    again = tables.Tables.load(tmp_path / "t.npz")
    assert again.noise_mv == pytest.approx(1.25)
    assert np.array_equal(again.phase["monitor"], reference.phase["monitor"])
    assert np.array_equal(again.line, reference.line)


def test_phase_table_interpolates_between_given_codes():
    given = (0, 8, 63)
    lines = []
    for path, start in (("data_even", 200.0), ("data_odd", 262.5), ("monitor", 210.0)):
        for code in given:
            lines.append(f"khafe_phase_table {path} 0 {code} {start + 2.0 * code:.3f}")
        for code in (0, 32, 63):
            lines.append(f"khafe_phase_table {path} 1 {code} {start + 62.5 + 2.0 * code:.3f}")
    table = tables.parse_phase_table("\n".join(lines), given)
    assert table["data_even"][0, 20] == pytest.approx(240.0e-12)
    assert table["monitor"][1, 40] == pytest.approx((210.0 + 62.5 + 80.0) * 1e-12)
    with pytest.raises(ValueError):
        tables.parse_phase_table("\n".join(lines), (0, 16, 63))
    with pytest.raises(ValueError):
        tables.parse_phase_table("\n".join(lines), (8, 63))


# ---------------------------------------------------------------
# offsets under the lane's mismatch draw
# ---------------------------------------------------------------
def slicer_results(trips):
    from khafe import mismatch
    return [mismatch.Result(mismatch.Unit(1, name), trip, 32, 0.0)
            for name, trip in zip(("even", "odd", "mon"), trips)]


def test_lane_offsets_negate_the_trip_points(tmp_path, monkeypatch):
    from khafe import mismatch
    seen = {}

    def units_run(header, netlist, folder, vdd, units, untrimmed_steps, deserialisers=True,
                  solver="klu", search=True):
        seen["paths"] = [mismatch.SLICERS[unit.slicer]["slicer"] for unit in units]
        seen["deserialisers"] = deserialisers
        seen["search"] = search
        seen["seeds"] = {unit.seed for unit in units}
        return slicer_results([8.5, -20.0, 0.0])

    monkeypatch.setattr(mismatch, "run_units", units_run)
    monkeypatch.setattr(tables, "ffe_offset_mv", lambda *args: 3.4)
    offsets, _ = tables.lane_offsets("h", "n", tmp_path, 0.7, 5)
    # a trip point above zero reads as a negative offset in the link
    assert offsets == {"even": -8.5, "odd": 20.0, "mon": -0.0, "ffe": 3.4}
    assert seen["paths"] == ["xrx.xseven", "xrx.xsodd", "xrx.xsmon"]
    assert seen["seeds"] == {5}
    assert seen["deserialisers"] and not seen["search"]


def test_lane_offsets_fail_beyond_the_bracket(tmp_path, monkeypatch):
    from khafe import mismatch
    monkeypatch.setattr(mismatch, "run_units", lambda *args, **kwargs:
                        slicer_results([8.5, 127.9, 0.0]))
    monkeypatch.setattr(tables, "ffe_offset_mv", lambda *args: 0.0)
    with pytest.raises(ValueError):
        tables.lane_offsets("h", "n", tmp_path, 0.7, 5)


def test_ffe_offset_deck_takes_the_mismatched_copies():
    deck = tables.ffe_offset_deck("h.spice", "n.spice", 0.7,
                                  ("copies.sp", {"term": "term_copy", "ffe": "ffe_copy"}),
                                  8, (0, 16, -8, 0, 0))
    lines = deck.splitlines()
    assert ".include copies.sp" in lines
    assert any(line.startswith("Xterm ") and line.endswith(" term_copy") for line in lines)
    assert any(line.endswith(" ffe_copy") for line in lines)
    assert not any(line.split() and line.split()[-1] in ("khafe_term", "khafe_ffe")
                   for line in lines)
    assert "let offset = 1000*(v(sp) - v(sn))" in lines


def leaf_netlist(folder):
    circuits = Path(__file__).resolve().parent.parent / "circuits"
    path = Path(folder) / "leaves.sp"
    path.write_text("".join(f".include {leaf}\n" for leaf in sorted(circuits.glob("khafe_*.sp"))
                            if leaf.stem not in ("khafe_ffe", "khafe_rx")))
    return path


def fake_spice(monkeypatch, text):
    from khafe import spice

    def fake_run(deck, folder, timeout_s):
        log = Path(folder) / "ffe_offset.log"
        log.write_text(text)
        return log

    monkeypatch.setattr(spice, "run", fake_run)


def test_ffe_offset_is_read_from_its_log(tmp_path, monkeypatch):
    fake_spice(monkeypatch, "Doing analysis\nkhafe_ffe_offset -2.75\n")
    value = tables.ffe_offset_mv("h.spice", leaf_netlist(tmp_path), tmp_path / "run", 0.7, 1)
    assert value == -2.75
    copies = (tmp_path / "run" / "ffe_mismatch.sp").read_text()
    assert copies.count("delvtrand=") > 200


@pytest.mark.parametrize("text", ["khafe_ffe_offset 3.4x\n", "no offset here\n",
                                  "khafe_ffe_offset 1\nkhafe_ffe_offset 2\n"])
def test_ffe_offset_log_must_hold_one_value(tmp_path, monkeypatch, text):
    fake_spice(monkeypatch, text)
    with pytest.raises(ValueError):
        tables.ffe_offset_mv("h.spice", leaf_netlist(tmp_path), tmp_path / "run", 0.7, 1)

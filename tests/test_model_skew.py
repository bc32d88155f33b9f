# ---------------------------------------------------------------------------
# test_model_skew.py    data skew trim in the phase tables and the link
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from khafe.model import tables
from khafe.model.link import Codes, Link
from khafe.model.tables import UI

# Even and odd instants at data phase code 32 and select 0, ps
EVEN_32 = 300.0
ODD_32  = 362.5


def skew_lines(even_step=0.5, odd_step=-0.1, codes=tables.SKEW_CODES, drop=None):
    """Skew lines of a trim moving the even phase even_step ps a code and the odd odd_step."""
    lines = []
    for path, base, step in (("skew_even", EVEN_32, even_step), ("skew_odd", ODD_32, odd_step)):
        for code in codes:
            if (path, code) != drop:
                lines.append(f"khafe_phase_table {path} 0 {code} {base + step * (code - 32):.4f}")
    return "\n".join(lines) + "\n"


def phase_at_32(even=EVEN_32, odd=ODD_32):
    rows = {"data_even": even, "data_odd": odd, "monitor": 310.0}
    return {path: np.full((2, 64), value * 1e-12) for path, value in rows.items()}


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

def test_skew_table_known_answer():
    skew = tables.parse_skew_table(skew_lines(), phase_at_32())
    assert skew.shape == (2, 64)
    assert skew[0, 32] == 0.0 and skew[1, 32] == 0.0
    assert skew[0, 63] == pytest.approx(0.5e-12 * 31)
    assert skew[0, 0] == pytest.approx(-0.5e-12 * 32)
    assert skew[1, 48] == pytest.approx(-0.1e-12 * 16)


def test_skew_table_interpolates_between_codes():
    text = skew_lines(codes=(0, 16, 32, 48, 63)).replace(
        "khafe_phase_table skew_even 0 16 292.0000", "khafe_phase_table skew_even 0 16 294.0000")
    skew = tables.parse_skew_table(text)
    # -6 ps at code 16 and -16 ps at code 0, so -11 ps half way
    assert skew[0, 16] == pytest.approx(-6.0e-12)
    assert skew[0, 8] == pytest.approx(-11.0e-12)
    assert skew[0, 24] == pytest.approx(-3.0e-12)


def test_skew_table_keeps_the_paths_apart():
    # the even phase delayed by the trim, the odd one advanced: each row its own sign
    skew = tables.parse_skew_table(skew_lines(0.4, -0.2))
    assert skew[0, 40] == pytest.approx(3.2e-12)
    assert skew[1, 40] == pytest.approx(-1.6e-12)
    swapped = tables.parse_skew_table(skew_lines(-0.2, 0.4))
    assert swapped[0, 40] == pytest.approx(-1.6e-12)
    assert swapped[1, 40] == pytest.approx(3.2e-12)


@pytest.mark.parametrize("drop", [("skew_even", 0), ("skew_odd", 32), ("skew_odd", 63),
                                  ("skew_even", 48)])
def test_skew_table_missing_line_fails(drop):
    with pytest.raises(ValueError, match="misses 1 lines"):
        tables.parse_skew_table(skew_lines(drop=drop))


def test_skew_table_without_lines_fails():
    with pytest.raises(ValueError, match="misses"):
        tables.parse_skew_table("khafe_phase_table data_even 0 0 243.0\n")


@pytest.mark.parametrize("bad", ["khafe_phase_table skew_even 0 16 abc",
                                 "khafe_phase_table skew_even 0 16",
                                 "khafe_phase_table skew_odd 0 16 292.0 ps"])
def test_skew_table_garbled_line_fails(bad):
    with pytest.raises(ValueError, match="unreadable"):
        tables.parse_skew_table(skew_lines() + bad + "\n")


def test_skew_table_wrong_select_duplicate_and_wild_fail():
    with pytest.raises(ValueError, match="select 0"):
        tables.parse_skew_table(skew_lines() + "khafe_phase_table skew_even 1 8 300.0\n")
    with pytest.raises(ValueError, match="twice"):
        tables.parse_skew_table(skew_lines() + "khafe_phase_table skew_odd 0 16 360.0\n")
    with pytest.raises(ValueError, match="outside"):
        tables.parse_skew_table(skew_lines().replace("skew_odd 0 48 360.9000",
                                                     "skew_odd 0 48 4.0E+13"))


def test_skew_table_must_repeat_the_phase_lines():
    tables.parse_skew_table(skew_lines(), phase_at_32(even=EVEN_32 + 1.5))
    with pytest.raises(ValueError, match="skew_even"):
        tables.parse_skew_table(skew_lines(), phase_at_32(even=EVEN_32 + 2.5))
    # even and odd lines swapped lie a UI from their phase table lines
    swapped = skew_lines().replace("skew_even", "skew_x").replace("skew_odd", "skew_even") \
        .replace("skew_x", "skew_odd")
    with pytest.raises(ValueError, match="62.50 ps"):
        tables.parse_skew_table(swapped, phase_at_32())


def test_phase_table_reads_past_the_skew_lines():
    lines = []
    for path, start in (("data_even", 200.0), ("data_odd", 262.5), ("monitor", 210.0)):
        for code in (0, 63):
            lines.append(f"khafe_phase_table {path} 0 {code} {start + 2.0 * code:.3f}")
        for code in (0, 32, 63):
            lines.append(f"khafe_phase_table {path} 1 {code} {start + 62.5 + 2.0 * code:.3f}")
    phase = tables.parse_phase_table("\n".join(lines) + "\n" + skew_lines(), (0, 63))
    assert sorted(phase) == ["data_even", "data_odd", "monitor"]


# ---------------------------------------------------------------------------
# Instants, tables and the link
# ---------------------------------------------------------------------------

def test_instant_takes_the_shift_and_swaps_it_at_select_1():
    reference = tables.reference_tables()
    reference.skew = tables.parse_skew_table(skew_lines(0.5, -0.1))
    for sel in (0, 1):
        base_even = reference.instant("data_even", 10, sel)
        base_odd = reference.instant("data_odd", 10, sel)
        even = reference.instant("data_even", 10, sel, 42) - base_even
        odd = reference.instant("data_odd", 10, sel, 42) - base_odd
        # at select 0 the even slicer takes the even phase's 5 ps, at select 1 the odd
        assert (even, odd) == pytest.approx((5e-12, -1e-12) if sel == 0 else (-1e-12, 5e-12))
        assert reference.instant("monitor", 10, sel, 42) == reference.instant("monitor", 10, sel)
    with pytest.raises(ValueError):
        reference.instant("data_even", 10, 0, 64)


def test_reference_skews_flip_with_the_select():
    reference = tables.reference_tables(odd_skew=-4.6e-12, skew_step=0.6e-12)
    spacing = [reference.instant("data_odd", 5, sel) - reference.instant("data_even", 5, sel)
               - UI for sel in (0, 1)]
    assert spacing == pytest.approx([-4.6e-12, 4.6e-12])
    # eight codes up delay the even slicer at select 0 and the odd one at select 1
    moved = [reference.instant("data_odd", 5, sel, 40) - reference.instant("data_even", 5, sel, 40)
             - UI for sel in (0, 1)]
    assert moved == pytest.approx([-4.6e-12 - 4.8e-12, 4.6e-12 + 4.8e-12])


def test_link_spacing_follows_the_skew_code():
    link = Link(tables.reference_tables(odd_skew=-4.6e-12, skew_step=0.6e-12), noise=False)
    even, odd, _ = link.sample_offsets(Codes(phase_data=5, skew=24))
    assert odd - even == pytest.approx(-4.6e-12 + 4.8e-12)
    even, odd, _ = link.sample_offsets(Codes(phase_data=5, sel_data=1, skew=24))
    assert odd - even == pytest.approx(4.6e-12 - 4.8e-12)
    with pytest.raises(ValueError):
        Codes(skew=64)


def test_skew_round_trips_and_old_tables_load_by_kind(tmp_path):
    reference = tables.reference_tables(skew_step=0.6e-12)
    reference.save(tmp_path / "new.npz")
    again = tables.Tables.load(tmp_path / "new.npz")
    assert np.array_equal(again.skew, reference.skew)

    # synthetic tables saved without a skew table take no shift
    reference.skew = None
    reference.save(tmp_path / "old.npz")
    old = tables.Tables.load(tmp_path / "old.npz")
    assert old.instant("data_even", 3, 0, 63) == old.instant("data_even", 3, 0)

    # a corner's tables without one fail, on load and on use
    reference.corner = "ss"
    reference.save(tmp_path / "ss.npz")
    with pytest.raises(ValueError, match="skew"):
        tables.Tables.load(tmp_path / "ss.npz")
    with pytest.raises(ValueError, match="skew"):
        reference.instant("data_even", 3, 0)

# ---------------------------------------------------------------------------
# test_phasedeck.py    phase deck generator and its committed bench
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from khafe import phasedeck


def test_committed_bench_is_the_generator_output():
    assert (phasedeck.ROOT / "benches" / "phase.sp").read_text() == phasedeck.deck_text()


def test_every_code_waits_for_its_launch():
    for codes, supply in ((range(64), True), (phasedeck.TABLE_CODES, False)):
        windows, end = phasedeck.schedule(codes, supply)
        for (change, launch, code, *_), following in zip(windows, windows[1:] + [(end,)]):
            assert change <= launch < following[0]
            assert following[0] - launch >= phasedeck.hold(code) - 1


def test_only_the_supply_step_waits():
    windows, _ = phasedeck.schedule((0, 1, 9), supply=False)
    assert [launch - change for change, launch, *_ in windows] == [0] * len(windows)
    windows, _ = phasedeck.schedule(range(64), supply=True)
    waits = [launch - change for change, launch, *_ in windows]
    assert waits[-2] == 4 and sum(waits) == 4


def test_holds_cover_the_line_at_ss():
    # odd edge at the last loaded stage after its own launching crossing, ss,
    # from the phase table deck at every eighth code
    codes = [0, 8, 16, 24, 32, 40, 48, 56, 63]
    stage = [253.9, 275.6, 296.2, 320.1, 343.9, 368.2, 391.4, 416.9, 439.0]
    lead, half = 15.0, 62.5
    for code in range(64):
        margin = 125 * phasedeck.hold(code) - lead - half - np.interp(code, codes, stage)
        assert 15 <= margin < 15 + 125, code
    for code, length in zip(phasedeck.SELECT_CODES, phasedeck.SELECT_HOLD):
        margin = 125 * length - lead - 2 * half - np.interp(code, codes, stage)
        assert 15 <= margin < 15 + 125, code


def test_table_deck_prints_only_tables():
    text = phasedeck.deck_text(table_only=True)
    assert "khafe_phase_table" in text
    assert "monotonic_span_ps" not in text
    assert f"let nwin = {len(phasedeck.TABLE_CODES) + 3 + len(phasedeck.SKEW_CODES)}" in text
    assert "skew_step_ps" not in text


def clock_loads(text):
    """Instances on the phase delays' outputs, as (name, clock net, cell)."""
    loads = set()
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        for net in ("ckd", "ckdb", "ckm", "ckmb"):
            if net in fields[1:-1]:
                loads.add((fields[0], net, fields[-1]))
    return loads


def test_both_decks_carry_the_slice_clock_loads():
    slice_loads = clock_loads((phasedeck.ROOT / "circuits" / "khafe_rx.sp").read_text())
    assert ("Xdiv4x", "ckdb", "khafe_div2") in slice_loads
    assert ("Xsmonx", "ckmb", "khafe_slicer") in slice_loads
    for table_only in (False, True):
        assert clock_loads(phasedeck.deck_text(table_only=table_only)) == slice_loads


# ---------------------------------------------------------------------------
# Skew trim windows
# ---------------------------------------------------------------------------

def test_table_deck_skew_windows_cover_the_codes_in_rising_order():
    windows, _ = phasedeck.schedule(phasedeck.TABLE_CODES, supply=False)
    found = phasedeck.skew_windows(windows, len(phasedeck.TABLE_CODES) + 3)
    assert tuple(skew for skew, _ in found) == phasedeck.SKEW_CODES
    for skew, index in found:
        assert windows[index][2:] == (phasedeck.SKEW_PHASE_CODE, 0, skew)
    assert set(phasedeck.SKEW_CODES) >= {0, 16, 32, 48, 63}


def test_skew_windows_launch_with_the_dividers_in_one_state():
    windows, _ = phasedeck.schedule(phasedeck.TABLE_CODES, supply=False)
    found = phasedeck.skew_windows(windows, len(phasedeck.TABLE_CODES) + 3)
    assert len({windows[index][1] % 4 for _, index in found}) == 1


def test_bench_holds_the_skew_code():
    windows, _ = phasedeck.schedule(range(64), supply=True)
    assert {window[4] for window in windows} == {phasedeck.SKEW_NOMINAL}


def test_bench_deck_has_no_skew_windows_or_figures():
    text = phasedeck.deck_text()
    for absent in ("skew_step_ps", "skew_range_ps", "skew_even", "skew_odd", "skwin",
                   "compose skew"):
        assert absent not in text
    assert "let nwin = 70" in text
    for bit in range(6):
        level = "{vdd}" if (phasedeck.SKEW_NOMINAL >> bit) & 1 else "0"
        assert f"Vsk{bit}     sk{bit}    0     {level}\n" in text


def test_skew_sources_follow_the_windows():
    windows, _ = phasedeck.schedule(phasedeck.TABLE_CODES, supply=False)
    lines = phasedeck.code_sources(windows)
    text = " ".join(line.lstrip("+") for line in lines)
    for bit in range(6):
        source = text[text.index(f"Vsk{bit} "):]
        source = source[:source.index(")") + 1]
        start = "{vdd}" if (phasedeck.SKEW_NOMINAL >> bit) & 1 else "0"
        assert source.split("pwl(")[1].startswith(f"0 {start} ")
        for change, _, _, _, skew in windows:
            level = "{vdd}" if (skew >> bit) & 1 else "0"
            step = f"{{tcode({change})+tedge}} "
            if step in source:
                assert source.split(step)[1].split()[0].rstrip(")") == level


def test_table_deck_prints_the_skew_table():
    text = phasedeck.deck_text(table_only=True)
    windows, _ = phasedeck.schedule(phasedeck.TABLE_CODES, supply=False)
    found = phasedeck.skew_windows(windows, len(phasedeck.TABLE_CODES) + 3)
    assert "compose skwin  values " + " ".join(str(i) for _, i in found) in text
    assert "compose skcode values " + " ".join(str(c) for c, _ in found) in text
    assert 'echo "khafe_phase_table skew_even 0 $&c $&te"' in text
    assert 'echo "khafe_phase_table skew_odd 0 $&c $&to"' in text

# ---------------------------------------------------------------------------
# test_phasedeck.py    phase deck generator and its committed bench
# ---------------------------------------------------------------------------

from khafe import phasedeck


def test_committed_bench_is_the_generator_output():
    assert (phasedeck.ROOT / "benches" / "phase.sp").read_text() == phasedeck.deck_text()


def test_every_code_waits_for_its_launch():
    for codes, supply in ((range(64), True), (phasedeck.TABLE_CODES, False)):
        windows, end = phasedeck.schedule(codes, supply)
        for (change, launch, code, _), following in zip(windows, windows[1:] + [(end,)]):
            assert change <= launch < following[0]
            assert following[0] - launch >= phasedeck.hold(code) - 1


def test_a_code_jump_waits_two_periods():
    windows, _ = phasedeck.schedule((0, 1, 9), supply=False)
    assert [launch - change for change, launch, _, _ in windows[:3]] == [0, 0, 2]


def test_table_deck_prints_only_tables():
    text = phasedeck.deck_text(table_only=True)
    assert "khafe_phase_table" in text
    assert "monotonic_span_ps" not in text
    assert f"let nwin = {len(phasedeck.TABLE_CODES) + 3}" in text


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

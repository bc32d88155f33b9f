# ---------------------------------------------------------------------------
# test_tablecheck.py    threshold table check on known tables and logs
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from khafe.model import tablecheck

CASES = Path(__file__).resolve().parent / "cases"


def offset_binary(up, down=None):
    """Table of a sign-and-magnitude DAC from its bit steps in mV, as the slicer deck builds it."""
    down = up if down is None else down
    table = np.zeros(64)
    for code in range(64):
        if code >= 32:
            table[code] = sum(up[bit] for bit in range(5) if (code >> bit) & 1)
        else:
            table[code] = -sum(down[bit] for bit in range(5) if not (code >> bit) & 1)
    return table


BINARY = [1.5 * 2 ** bit for bit in range(5)]


# ---------------------------------------------------------------------------
# Known tables
# ---------------------------------------------------------------------------

def test_even_table_passes_with_its_steps():
    table = offset_binary(BINARY)
    assert table[31] == table[32] == 0.0
    assert table[63] == pytest.approx(46.5)
    assert tablecheck.threshold_faults(table) == []
    typical, smallest, largest = tablecheck.step_summary(table)
    assert typical == pytest.approx(1.5)
    assert smallest[0] == pytest.approx(1.5)
    assert largest[0] == pytest.approx(1.5)


def test_reversed_sign_fails():
    faults = tablecheck.threshold_faults(-offset_binary(BINARY))
    assert len(faults) == 1
    assert "does not rise" in faults[0]
    assert "-1.500 mV" in faults[0]


def test_halved_low_bit_fails_on_both_sides_of_its_step():
    up = list(BINARY)
    up[0] /= 2
    faults = tablecheck.threshold_faults(offset_binary(up, BINARY))
    assert any(fault.startswith("step from code 32 to 33 is 0.750 mV") for fault in faults)
    assert any(fault.startswith("step from code 33 to 34 is 2.250 mV") for fault in faults)
    assert not any("code 30 to 31" in fault for fault in faults)


def test_halved_top_bit_fails_where_it_falls():
    up = list(BINARY)
    up[4] /= 2
    faults = tablecheck.threshold_faults(offset_binary(up, BINARY))
    assert faults == ["step from code 47 to 48 is -10.500 mV, 1.125 to 1.875 mV allowed"]


def test_halved_top_bit_on_both_signs_fails_at_both_carries():
    halved = list(BINARY)
    halved[4] /= 2
    faults = tablecheck.threshold_faults(offset_binary(halved))
    assert [fault.split(" is ")[0] for fault in faults] == ["step from code 15 to 16",
                                                           "step from code 47 to 48"]


def test_doubled_step_fails():
    down = list(BINARY)
    down[2] *= 2
    faults = tablecheck.threshold_faults(offset_binary(BINARY, down))
    assert any(fault.startswith("step from code 3 to 4") for fault in faults)


def test_one_low_and_one_high_step_in_both_orders():
    table = offset_binary(BINARY)
    for low_code, high_code in ((10, 50), (50, 10)):
        bent = table.copy()
        bent[low_code + 1:] -= 0.6
        bent[high_code + 1:] += 0.6
        faults = tablecheck.threshold_faults(bent)
        assert len(faults) == 2
        assert any(f"code {low_code} to {low_code + 1} is 0.900 mV" in fault for fault in faults)
        assert any(f"code {high_code} to {high_code + 1} is 2.100 mV" in fault
                   for fault in faults)
        _, smallest, largest = tablecheck.step_summary(bent)
        assert smallest == (pytest.approx(0.9), low_code)
        assert largest == (pytest.approx(2.1), high_code)


def test_a_step_at_the_sign_code_fails():
    table = 1.5 * (np.arange(64) - 32.0)
    faults = tablecheck.threshold_faults(table)
    assert len(faults) == 1
    assert faults[0].startswith("step from code 31 to 32")


def test_short_or_unfinished_tables_are_no_table():
    with pytest.raises(ValueError, match="63 codes"):
        tablecheck.threshold_faults(offset_binary(BINARY)[:63])
    table = offset_binary(BINARY)
    table[40] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        tablecheck.threshold_faults(table)


# ---------------------------------------------------------------------------
# Slicer deck logs
# ---------------------------------------------------------------------------

def test_transistor_log_passes(capsys):
    assert tablecheck.main(["threshold", "--log", str(CASES / "slicer_log_tt.txt")]) == 0
    out = capsys.readouterr().out
    assert "median step 1.076 mV" in out
    assert out.rstrip().endswith("threshold table at tt: PASS")


def test_halved_top_bit_log_fails(capsys):
    assert tablecheck.main(["threshold", "--log",
                            str(CASES / "slicer_log_msb_halved.txt")]) == 1
    out = capsys.readouterr().out
    assert "threshold table at tt fails: step from code 47 to 48 is -6.7" in out
    assert out.rstrip().endswith("FAIL")


@pytest.mark.parametrize("name", ["slicer_log_garbled.txt", "slicer_log_missing.txt",
                                  "slicer_log_nan.txt", "no_such_log.txt"])
def test_bad_or_missing_log_is_no_table(capsys, name):
    assert tablecheck.main(["threshold", "--log", str(CASES / name)]) == 2
    out = capsys.readouterr().out
    assert "threshold table at tt not built" in out
    assert "fails" not in out and "PASS" not in out

# ---------------------------------------------------------------------------
# test_bench.py    scan eye and eye agreement of the model and lane benches
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from khafe import bench
from khafe.model.tables import UI

THRESHOLD_MV = 2.0 * (np.arange(64) - 32)          # 2 mV a code, zero at 32
INSTANTS = 100e-12 + 2e-12 * np.arange(64)          # 2 ps a code


def contour_of(open_codes, lowest, highest):
    return [[lowest, highest] if code in open_codes else None for code in range(64)]


# ---------------------------------------------------------------------------
# Scan eye
# ---------------------------------------------------------------------------

def test_scan_eye_of_a_known_contour():
    # 16 open phase codes of 2 ps, thresholds 24..40 open at the widest phase
    contour = contour_of(range(20, 36), 28, 36)
    contour[27] = [24, 40]
    height, width = bench.scan_eye(contour, THRESHOLD_MV, INSTANTS, 27, 31)
    assert height == pytest.approx(1e-3 * (2.0 * 16 + 2.0))
    assert width == pytest.approx(16 * 2e-12 / UI)


def test_scan_eye_takes_the_eye_through_the_centre():
    # eyes one UI apart at 31 codes a UI: codes 2..9 and 33..40 are the same eye
    contour = contour_of(list(range(2, 10)) + list(range(33, 41)), 30, 34)
    contour[36] = [28, 37]
    assert bench.scan_eye(contour, THRESHOLD_MV, INSTANTS, 36, 31) == \
        pytest.approx((1e-3 * 20.0, 8 * 2e-12 / UI))
    assert bench.scan_eye(contour, THRESHOLD_MV, INSTANTS, 5, 31) == \
        pytest.approx((1e-3 * 10.0, 8 * 2e-12 / UI))


def periodic_contour(start, width, ui_codes, lowest=30, highest=34):
    """An eye of width codes from start, repeated every ui_codes codes of UI / ui_codes."""
    return contour_of([code for code in range(64) if (code - start) % ui_codes < width],
                      lowest, highest)


def test_scan_eye_joins_an_eye_cut_at_code_63():
    # 31 codes a UI; the eye runs from code 55 on to virtual code 70 (code 39)
    contour = periodic_contour(55, 16, 31)
    instants = 100e-12 + UI / 31 * np.arange(64)
    for centre in (60, 35, 2):
        height, width = bench.scan_eye(contour, THRESHOLD_MV, instants, centre, 31)
        assert width == pytest.approx(16 / 31)
        assert height == pytest.approx(1e-3 * 10.0)
    run = bench.joined_run(contour, 60, 31)
    assert [virtual for virtual, _ in run] == list(range(55, 71))
    assert [code for _, code in run] == list(range(55, 64)) + list(range(33, 40))


def test_scan_eye_joins_an_eye_cut_at_code_0():
    # 52 codes a UI, so the eye from virtual code -6 to 4 shows once, cut at code 0
    contour = periodic_contour(46, 11, 52)
    assert [code for code in range(64) if contour[code]] == list(range(0, 5)) + \
        list(range(46, 57))
    run = bench.joined_run(contour, 2, 52)
    assert [virtual for virtual, _ in run] == list(range(-6, 5))
    assert [code for _, code in run] == list(range(46, 52)) + list(range(0, 5))
    run = bench.joined_run(contour, 50, 52)
    assert [virtual for virtual, _ in run] == list(range(46, 57))
    instants = 100e-12 + UI / 52 * np.arange(64)
    for centre in (2, 50):
        height, width = bench.scan_eye(contour, THRESHOLD_MV, instants, centre, 52)
        assert width == pytest.approx(11 / 52)


def test_scan_eye_is_never_wider_than_one_ui():
    contour = contour_of(range(64), 30, 34)
    assert len(bench.joined_run(contour, 10, 31)) == 31
    assert len(bench.joined_run(contour, 10, 20)) == 20


def test_scan_eye_of_a_closed_centre_is_zero():
    assert bench.scan_eye([None] * 64, THRESHOLD_MV, INSTANTS, 10, 31) == (0.0, 0.0)
    contour = contour_of(range(20, 30), 30, 34)
    assert bench.scan_eye(contour, THRESHOLD_MV, INSTANTS, 31, 31) == (0.0, 0.0)


def test_scan_eye_refuses_garbled_input():
    with pytest.raises(ValueError):
        bench.scan_eye(contour_of([3], 40, 20), THRESHOLD_MV, INSTANTS, 3, 31)
    with pytest.raises(ValueError):
        bench.scan_eye(contour_of([3], 20, 40)[:63], THRESHOLD_MV, INSTANTS, 3, 31)
    with pytest.raises(ValueError):
        bench.scan_eye(contour_of([3], 20, 40), THRESHOLD_MV[::-1], INSTANTS, 3, 31)
    with pytest.raises(ValueError):
        bench.scan_eye(contour_of([3], 20, 40), THRESHOLD_MV, INSTANTS[::-1], 3, 31)
    with pytest.raises(ValueError):
        bench.scan_eye(contour_of([3], 20, 40), THRESHOLD_MV, INSTANTS, 3, 0)
    with pytest.raises(ValueError):
        bench.scan_eye(contour_of([3], 20, 40), THRESHOLD_MV, INSTANTS, 64, 31)


# ---------------------------------------------------------------------------
# Eye agreement
# ---------------------------------------------------------------------------

def test_eye_error_takes_the_larger_of_height_and_width():
    assert bench.eye_error_pct(0.050, 0.50, 0.040, 0.50) == pytest.approx(25.0)
    assert bench.eye_error_pct(0.040, 0.60, 0.040, 0.50) == pytest.approx(20.0)
    assert bench.eye_error_pct(0.030, 0.45, 0.040, 0.50) == pytest.approx(25.0)
    assert bench.eye_error_pct(0.040, 0.45, 0.030, 0.50) == pytest.approx(100 / 3)


def test_eye_error_refuses_a_closed_reference():
    with pytest.raises(ValueError):
        bench.eye_error_pct(0.04, 0.5, 0.0, 0.5)
    with pytest.raises(ValueError):
        bench.eye_error_pct(0.04, 0.5, 0.04, 0.0)


def test_lane_codes_carry_sign_magnitude_taps():
    from khafe.model.link import Codes
    codes = Codes(delay=5, taps=[-3, 20, -7, 0, 1], trim_even=30, phase_data=17, sel_data=1,
                  skew=41)
    converted = bench.lane_codes(codes, "test")
    assert converted.taps == [(3, 1), (20, 0), (7, 1), (0, 0), (1, 0)]
    assert (converted.dly, converted.trim_even, converted.phase_data, converted.sel_data,
            converted.skew) == (5, 30, 17, 1, 41)
    converted.check()

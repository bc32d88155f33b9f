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
    height, width = bench.scan_eye(contour, THRESHOLD_MV, INSTANTS)
    assert height == pytest.approx(1e-3 * (2.0 * 16 + 2.0))
    assert width == pytest.approx(16 * 2e-12 / UI)


def test_scan_eye_of_a_closed_scan_is_zero():
    assert bench.scan_eye([None] * 64, THRESHOLD_MV, INSTANTS) == (0.0, 0.0)


def test_scan_eye_refuses_garbled_input():
    with pytest.raises(ValueError):
        bench.scan_eye(contour_of([3], 40, 20), THRESHOLD_MV, INSTANTS)
    with pytest.raises(ValueError):
        bench.scan_eye(contour_of([3], 20, 40)[:63], THRESHOLD_MV, INSTANTS)
    with pytest.raises(ValueError):
        bench.scan_eye(contour_of([3, 5], 20, 40), THRESHOLD_MV, INSTANTS)
    with pytest.raises(ValueError):
        bench.scan_eye(contour_of([3], 20, 40), THRESHOLD_MV[::-1], INSTANTS)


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
    codes = Codes(delay=5, taps=[-3, 20, -7, 0, 1], trim_even=30, phase_data=17, sel_data=1)
    converted = bench.lane_codes(codes, "test")
    assert converted.taps == [(3, 1), (20, 0), (7, 1), (0, 0), (1, 0)]
    assert (converted.dly, converted.trim_even, converted.phase_data, converted.sel_data) == \
        (5, 30, 17, 1)
    converted.check()

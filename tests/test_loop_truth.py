# ---------------------------------------------------------------------------
# test_loop_truth.py    eye centres of the logic bench's model truth
# ---------------------------------------------------------------------------

import pytest

from benches.logic import loop_cases
from khafe import train
from khafe.model.link import Codes
from khafe.model.tables import UI


@pytest.fixture(scope="module")
def bench():
    tables = loop_cases.bench_tables()
    settings = train.register_settings(tables)
    truth = loop_cases.Truth(tables)
    return truth, loop_cases.trained(tables, settings, truth)


def moved(codes, **changes):
    return Codes(**{**codes.__dict__, **changes})


def slicer_offsets(truth, codes):
    pulse = truth.pulse(codes)
    even, odd, _ = truth.link.sample_offsets(codes)
    level_even, level_odd, _ = truth.link.levels(codes)
    return [(instant - truth.eye_centre(pulse, instant, level)) / UI
            for instant, level in ((even, level_even), (odd, level_odd))]


def test_midpoint_follows_the_phase_step(bench):
    truth, codes = bench
    early = truth.data_midpoint_ui(moved(codes, phase_data=codes.phase_data - 2))
    late = truth.data_midpoint_ui(moved(codes, phase_data=codes.phase_data + 2))
    assert late - early == pytest.approx(4 * loop_cases.PHASE_STEP / UI, abs=0.008)


def test_odd_instant_lies_later_by_its_skew(bench):
    truth, codes = bench
    even, odd = slicer_offsets(truth, codes)
    assert odd - even == pytest.approx(loop_cases.ODD_SKEW / UI, abs=0.008)
    assert truth.data_midpoint_ui(codes) == pytest.approx((even + odd) / 2, abs=1e-12)


def test_closed_eye_has_no_midpoint(bench):
    truth, codes = bench
    assert truth.data_midpoint_ui(moved(codes, taps=(0, 0, 0, 0, 0))) is None


def test_bad_phase_code_fails(bench):
    truth, codes = bench
    with pytest.raises(ValueError):
        truth.data_midpoint_ui(moved(codes, phase_data=70))

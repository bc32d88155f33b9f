# ---------------------------------------------------------------------------
# test_spread.py    worst margin and spread of the trainings
# ---------------------------------------------------------------------------

import pytest

from khafe import spread


def test_summary_takes_the_worst_and_the_spread():
    assert spread.summary([0.61, 0.37, 0.68]) == pytest.approx((0.37, 0.31))
    assert spread.summary([0.68, 0.37, 0.61]) == pytest.approx((0.37, 0.31))


def test_summary_counts_a_failed_training_as_zero_margin():
    assert spread.summary([0.0, 0.5]) == pytest.approx((0.0, 0.5))


def test_summary_refuses_no_training():
    with pytest.raises(ValueError):
        spread.summary([])

# ---------------------------------------------------------------
# test_waves.py    crossings and sample
# ---------------------------------------------------------------
import numpy as np
import pytest

from khafe.waves import crossings, sample

# triangle: up 0 to 2, down to 0
T_TRIANGLE = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
V_TRIANGLE = np.array([0.0, 1.0, 2.0, 1.0, 0.0])


def test_crossings_rise_fall_both():
    assert np.allclose(crossings(T_TRIANGLE, V_TRIANGLE, 1.5, "rise"), [1.5])
    assert np.allclose(crossings(T_TRIANGLE, V_TRIANGLE, 1.5, "fall"), [2.5])
    assert np.allclose(crossings(T_TRIANGLE, V_TRIANGLE, 1.5, "both"), [1.5, 2.5])
    assert np.allclose(crossings(T_TRIANGLE, V_TRIANGLE, 0.25, "both"), [0.25, 3.75])


def test_crossings_interpolate_on_uneven_steps():
    t = np.array([0.0, 1.0, 3.0, 3.5])
    v = np.array([0.0, 0.0, 4.0, -4.0])
    assert np.allclose(crossings(t, v, 1.0, "rise"), [1.5])
    assert np.allclose(crossings(t, v, 1.0, "fall"), [3.0 + 0.5 * 3.0 / 8.0])


def test_crossings_none_and_single_point():
    assert crossings(T_TRIANGLE, V_TRIANGLE, 5.0, "both").size == 0
    assert crossings([1.0], [2.0], 1.0, "both").size == 0


@pytest.mark.parametrize(
    "t, v, edge",
    [
        (T_TRIANGLE, V_TRIANGLE, "up"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], "rise"),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], "rise"),
        ([0.0, 1.0], [0.0, 1.0, 2.0], "rise"),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], "rise"),
        ([], [], "rise"),
    ],
)
def test_crossings_bad_input_raises(t, v, edge):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, edge)


def test_sample():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, -2.0])
    assert np.allclose(sample(t, v, [0.25, 1.5, 2.0]), [0.5, 0.0, -2.0])
    with pytest.raises(ValueError):
        sample(t, v, [2.5])
    with pytest.raises(ValueError):
        sample(t, v, [-0.1])

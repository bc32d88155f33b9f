# ---------------------------------------------------------------
# test_prbs.py    PRBS sequences and PWL stimulus
# ---------------------------------------------------------------
import numpy as np
import pytest

from khafe.prbs import nrz_pwl, prbs7, prbs15, pwl_text
from khafe.waves import crossings

UI = 62.5e-12


def smallest_period(bits):
    for period in range(1, bits.size // 2 + 1):
        if np.array_equal(bits[period:], bits[:-period]):
            return period
    return None


# ---------------------------------------------------------------
# prbs7 and prbs15
# ---------------------------------------------------------------
def test_prbs7_first_bits_period_and_ones():
    bits = prbs7(3 * 127)
    assert bits.dtype == np.uint8
    first = "1111111" "0000001" "0000011" "0000101" "0001111" "0010001"
    assert "".join(map(str, bits[:42])) == first
    assert smallest_period(bits) == 127
    assert int(bits[:127].sum()) == 64


def test_prbs7_seed_is_read_msb_first():
    assert list(prbs7(7, seed=0x40)) == [1, 0, 0, 0, 0, 0, 0]
    assert list(prbs7(7, seed=0x01)) == [0, 0, 0, 0, 0, 0, 1]


def test_prbs15_period_and_ones():
    bits = prbs15(2 * 32767 + 5)
    assert "".join(map(str, bits[:30])) == "1" * 15 + "0" * 14 + "1"
    assert np.array_equal(bits[:32767], bits[32767:65534])
    assert int(bits[:32767].sum()) == 16384
    # no shorter period
    for divisor in (7, 31, 151):
        assert not np.array_equal(bits[divisor:32767], bits[:32767 - divisor])


@pytest.mark.parametrize("generator, seed", [(prbs7, 0), (prbs15, 0), (prbs7, 0x80), (prbs7, -1)])
def test_bad_seed_raises(generator, seed):
    with pytest.raises(ValueError):
        generator(10, seed=seed)


# ---------------------------------------------------------------
# nrz_pwl and pwl_text
# ---------------------------------------------------------------
def test_nrz_pwl_points():
    points = nrz_pwl([1, 0, 0, 1], UI, 10e-12, 0.3, 0.4, 20e-12, 0.35)
    ramp = 12.5e-12
    expected = [
        (0.0, 0.35),
        (20e-12 - ramp / 2, 0.35),
        (20e-12 + ramp / 2, 0.4),
        (20e-12 + UI - ramp / 2, 0.4),
        (20e-12 + UI + ramp / 2, 0.3),
        (20e-12 + 3 * UI - ramp / 2, 0.3),
        (20e-12 + 3 * UI + ramp / 2, 0.4),
        (20e-12 + 4 * UI, 0.4),
    ]
    assert np.allclose(points, expected, rtol=0, atol=1e-18)


def test_nrz_pwl_edges_centred_with_given_rise_time():
    bits = prbs7(40)
    points = np.array(nrz_pwl(bits, UI, 15e-12, 0.0, 1.0, 50e-12, 0.0))
    t, v = points[:, 0], points[:, 1]
    # 50 % crossings on bit boundaries
    rises = crossings(t, v, 0.5, "rise")
    falls = crossings(t, v, 0.5, "fall")
    changes = np.flatnonzero(np.diff(np.concatenate(([0], bits))) != 0)
    assert np.allclose(np.sort(np.concatenate((rises, falls))), 50e-12 + changes * UI, atol=1e-18)
    # first edge leaves idle; 10-90 % time
    rise_10_90 = crossings(t, v, 0.9, "rise")[0] - crossings(t, v, 0.1, "rise")[0]
    assert rise_10_90 == pytest.approx(15e-12, rel=1e-9, abs=0)


def test_nrz_pwl_touching_edges_have_no_repeated_times():
    points = nrz_pwl([1, 0, 1, 0], UI, 0.8 * UI, 0.0, 1.0, UI / 2, 0.0)
    times = [time for time, _ in points]
    assert np.all(np.diff(times) > 0)
    assert points[0] == (0.0, 0.0)


@pytest.mark.parametrize(
    "arguments",
    [
        ([1, 0], UI, UI, 0, 1, 1e-10, 0),
        ([1, 2], UI, 10e-12, 0, 1, 1e-10, 0),
        ([], UI, 10e-12, 0, 1, 1e-10, 0),
        ([1, 0], UI, 10e-12, 0, 1, 1e-12, 0),
    ],
)
def test_nrz_pwl_bad_input_raises(arguments):
    with pytest.raises(ValueError):
        nrz_pwl(*arguments)


def test_pwl_text():
    text = pwl_text([(0.0, 0.35), (1.2e-11, 0.35), (1.25e-11, 0.4)])
    assert text == "0 0.35 1.2e-11 0.35 1.25e-11 0.4"
    with pytest.raises(ValueError):
        pwl_text([(0.0, 0.35), (0.0, 0.4)])
    with pytest.raises(ValueError):
        pwl_text([])

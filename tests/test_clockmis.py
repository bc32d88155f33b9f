# ---------------------------------------------------------------
# test_clockmis.py    clock-path mismatch bench measures and search
# ---------------------------------------------------------------
import numpy as np
import pytest

from khafe import clockmis
from khafe.clockmis import HALF, PERIOD, Point, Schedule, Segment
from khafe.mismatch import NetlistError
from khafe.spice import SpiceError

VDD = 0.7
PS = 1e-12


# ---------------------------------------------------------------
# synthetic clocks
# ---------------------------------------------------------------
def square(edges, stop, step=0.25 * PS, ramp=8 * PS):
    """A rail-to-rail wave from (time, level) edges with linear ramps."""
    time = np.arange(0.0, stop, step)
    wave = np.zeros_like(time)
    level = 0.0
    for when, target in edges:
        ramp_part = np.clip((time - when) / ramp + 0.5, 0.0, 1.0)
        wave = np.where(time >= when - ramp / 2, level + (target - level) * ramp_part, wave)
        level = target
    return time, VDD * wave


def clocks(spacing, first=400 * PS, count=8, high=70 * PS):
    """ckd rising every period from first and high for `high`; ckdb rising
    half a period plus spacing after each ckd rise, high for 40 ps.

    The unequal high times make a fall taken for a rise give another answer.
    """
    stop = first + (count + 1) * PERIOD
    even, odd = [], []
    for index in range(count):
        rise = first + index * PERIOD
        even += [(rise, 1.0), (rise + high, 0.0)]
        odd += [(rise + HALF + spacing, 1.0), (rise + HALF + spacing + 40 * PS, 0.0)]
    time, ckd = square(even, stop)
    _, ckdb = square(odd, stop)
    return {"time": time, "v(ckd)": ckd, "v(ckdb)": ckdb}


# ---------------------------------------------------------------
# spacing measure
# ---------------------------------------------------------------
@pytest.mark.parametrize("spacing", [-3.2 * PS, 4.7 * PS])
def test_spacing_of_a_known_clock_pair(spacing):
    table = clocks(spacing)
    schedule = Schedule([Segment(0.0, 0, 32, 600 * PS), Segment(900 * PS, 1, 32, 940 * PS)],
                        1500 * PS)
    first, second = clockmis.windows(table, VDD, schedule)
    assert first.spacings == pytest.approx([spacing] * 2, abs=0.01 * PS)
    assert second.spacings == pytest.approx([spacing] * 2, abs=0.01 * PS)
    # the window opens on the first ckd rise at or after its start
    assert first.even[0] == pytest.approx(650 * PS, abs=0.01 * PS)
    assert second.even[0] == pytest.approx(1025 * PS, abs=0.01 * PS)


def test_swapped_clocks_flip_the_sign():
    table = clocks(-3.2 * PS)
    table["v(ckd)"], table["v(ckdb)"] = table["v(ckdb)"], table["v(ckd)"]
    result = clockmis.window(clockmis.rises(table["time"], table["v(ckd)"], VDD / 2),
                             clockmis.rises(table["time"], table["v(ckdb)"], VDD / 2),
                             600 * PS, 1500 * PS)
    assert result.spacings == pytest.approx([3.2 * PS] * 2, abs=0.01 * PS)


def test_rises_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * PS
    wave = np.array([0.0, 0.2, 0.6, 0.7])
    assert clockmis.rises(time, wave, 0.35) == pytest.approx([1.375 * PS])
    assert len(clockmis.rises(time, wave[::-1], 0.35)) == 0


def test_window_past_the_next_change_fails():
    table = clocks(2.0 * PS)
    even = clockmis.rises(table["time"], table["v(ckd)"], VDD / 2)
    odd = clockmis.rises(table["time"], table["v(ckdb)"], VDD / 2)
    with pytest.raises(ValueError, match="runs past"):
        clockmis.window(even, odd, 600 * PS, 830 * PS)


def test_window_without_enough_rises_fails():
    table = clocks(2.0 * PS, count=3)
    even = clockmis.rises(table["time"], table["v(ckd)"], VDD / 2)
    odd = clockmis.rises(table["time"], table["v(ckdb)"], VDD / 2)
    with pytest.raises(ValueError, match="fewer than"):
        clockmis.window(even, odd, 600 * PS, 2000 * PS)


def test_missing_ckdb_rise_fails():
    table = clocks(2.0 * PS)
    even = clockmis.rises(table["time"], table["v(ckd)"], VDD / 2)
    with pytest.raises(ValueError, match="no ckdb rise"):
        clockmis.window(even, np.array([]), 600 * PS, 2000 * PS)


# ---------------------------------------------------------------
# trim table and search
# ---------------------------------------------------------------
def linear_table(step=-0.5 * PS):
    return np.array([(code - 32) * step for code in range(64)])


def test_trim_search_on_a_known_table():
    table = linear_table()
    points = [Point("seed 1", 0, [3.0 * PS, 3.2 * PS]), Point("seed 1", 1, [3.0 * PS, 3.2 * PS])]
    clockmis.trim_points(points, table)
    # at select 0 a higher code delays the even instant, so the spacing falls
    assert points[0].code == 38
    assert points[0].trimmed == pytest.approx([-0.1 * PS, 0.1 * PS])
    # at select 1 the same code moves the odd instant, so the search goes down
    assert points[1].code == 26
    assert points[1].worst_trimmed == pytest.approx(0.1 * PS)


def test_trim_search_stops_at_the_range_end():
    points = clockmis.trim_points([Point("seed 2", 0, [-40 * PS, -40 * PS])], linear_table())
    assert points[0].code == 0
    assert points[0].worst_trimmed == pytest.approx(24 * PS)


def test_trim_tie_goes_to_the_start_code():
    table = np.zeros(64)
    assert clockmis.trim_code(1.0 * PS, table) == 32


def test_shift_table_takes_the_drift_out():
    # the code-32 spacing drifts from 1 ps to 2 ps over the table
    entries = [(32, 0.0, 1.0 * PS), (0, 2.5e-9, 17.25 * PS), (63, 5e-9, -14.0 * PS),
               (32, 10e-9, 2.0 * PS)]
    codes, shifts = clockmis.shift_table(entries)
    assert codes == [0, 32, 63]
    assert shifts[0] == pytest.approx(16.0 * PS)
    assert shifts[32] == pytest.approx(0.0)
    assert shifts[63] == pytest.approx(-15.5 * PS)
    assert shifts[16] == pytest.approx(8.0 * PS)


def test_shift_table_needs_code_32_at_both_ends():
    with pytest.raises(ValueError, match="open and close"):
        clockmis.shift_table([(0, 0.0, 0.0), (63, 1e-9, 0.0), (32, 2e-9, 0.0)])
    with pytest.raises(ValueError, match="reach codes"):
        clockmis.shift_table([(32, 0.0, 0.0), (16, 1e-9, 0.0), (32, 2e-9, 0.0)])


def test_step_of_the_table():
    codes = [0, 15, 16, 32, 63]
    shifts = np.interp(np.arange(64), codes, [8.0, 0.5, -0.4, 0.0, -9.0])
    assert clockmis.trim_steps(codes, shifts) == pytest.approx(0.9)


MEASURED = (0, 15, 16, 31, 32, 47, 48, 63)


def measured_table(values, codes=MEASURED):
    return list(codes), np.interp(np.arange(64), codes, values)


def even_falls(first, step, codes=MEASURED):
    return [first - step * code for code in codes]


def test_step_of_an_even_table():
    codes, shifts = measured_table(even_falls(9.6 * PS, 0.3 * PS))
    assert clockmis.trim_steps(codes, shifts) == pytest.approx(0.3 * PS)
    clockmis.check_monotonic(codes, shifts)


def test_step_takes_the_largest_carry_in_either_place():
    for carry in (2, 4, 6):
        values = even_falls(9.6 * PS, 0.3 * PS)
        for index in range(carry, len(values)):
            values[index] -= 0.25 * PS
        codes, shifts = measured_table(values)
        assert clockmis.trim_steps(codes, shifts) == pytest.approx(0.55 * PS), carry


def test_step_is_taken_a_code_between_distant_codes():
    codes, shifts = measured_table([10.0 * PS, 2.5 * PS, 2.4 * PS], codes=(0, 15, 63))
    assert clockmis.trim_steps(codes, shifts) == pytest.approx(0.5 * PS)


def test_step_bounds_the_mean_step():
    rng = np.random.default_rng(7)
    for _ in range(20):
        values = np.cumsum(-rng.uniform(0.01, 4.0, len(MEASURED))) * PS
        codes, shifts = measured_table(values)
        mean_step = (shifts[0] - shifts[63]) / 63
        assert clockmis.trim_steps(codes, shifts) >= mean_step


def test_table_that_turns_back_fails():
    for turn in (1, 4, 7):
        values = even_falls(9.6 * PS, 0.3 * PS)
        values[turn] = values[turn - 1] + 0.05 * PS
        codes, shifts = measured_table(values)
        with pytest.raises(clockmis.BenchError, match="not monotonic"):
            clockmis.check_monotonic(codes, shifts)


def test_flat_or_rising_table_fails():
    codes, shifts = measured_table([0.0] * len(MEASURED))
    with pytest.raises(clockmis.BenchError, match="at code 0, .* at code 15"):
        clockmis.check_monotonic(codes, shifts)
    # a trim that moves the wrong instant rises with the code
    codes, shifts = measured_table(even_falls(-9.6 * PS, -0.3 * PS))
    with pytest.raises(clockmis.BenchError, match="not monotonic"):
        clockmis.check_monotonic(codes, shifts)


def test_bench_failure_exits_non_zero_with_its_reason(monkeypatch, capsys, tmp_path):
    def failing(*args, **kwargs):
        raise clockmis.BenchError("skew trim table not monotonic: shift +0.100 ps at code 15, "
                                  "+0.200 ps at code 16")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(clockmis, "bench", failing)
    assert clockmis.main([]) == 1
    assert "not monotonic" in capsys.readouterr().err


# ---------------------------------------------------------------
# worst point
# ---------------------------------------------------------------
def test_worst_point_in_either_order():
    small = Point("seed 1", 0, [1.0 * PS, 1.0 * PS])
    large = Point("seed 2", 1, [-4.0 * PS, -4.2 * PS])
    for order in ([small, large], [large, small]):
        assert clockmis.worst(order, lambda point: abs(point.spacing)) is large


def test_figures_take_the_worst_trimmed_point():
    table = linear_table()
    points = [Point("seed 1", 0, [3.0 * PS, 3.0 * PS]), Point("seed 2", 0, [-40 * PS, -40 * PS])]
    for order in (points, points[::-1]):
        fresh = [Point(point.draw, point.select, list(point.spacings)) for point in order]
        clockmis.trim_points(fresh, table)
        checked = [Point("seed 2", 0, [24 * PS, 24 * PS], 0, [24 * PS, 24 * PS])]
        values = clockmis.figures(fresh, list(range(64)), table, 0.0, checked, fresh[:1], [])
        assert values["spacing_trimmed_ui"] == pytest.approx(24 / 125)
        assert values["spacing_untrimmed_worst_ps"] == pytest.approx(40)
        assert values["samples"] == 2


# ---------------------------------------------------------------
# log
# ---------------------------------------------------------------
GOOD_LOG = """Circuit: khafe clock-path mismatch bench
No. of Data Rows : 812
clock_mismatch_end 1.297e-09
"""


def test_good_log_passes():
    clockmis.check_log(GOOD_LOG, 1.297e-9)


def test_missing_end_line_fails():
    with pytest.raises(ValueError, match="0 end lines"):
        clockmis.check_log(GOOD_LOG.replace("clock_mismatch_end 1.297e-09\n", ""), 1.297e-9)


def test_garbled_end_line_fails():
    with pytest.raises(ValueError, match="not understood"):
        clockmis.check_log(GOOD_LOG.replace("1.297e-09", "1.297e-09x"), 1.297e-9)


def test_end_line_rounded_by_echo_passes():
    clockmis.check_log(GOOD_LOG.replace("1.297e-09", "1.31813e-09"), 1.3181347e-9)


def test_early_end_fails():
    with pytest.raises(ValueError, match="before"):
        clockmis.check_log(GOOD_LOG, 1.5e-9)


def test_failed_run_fails():
    with pytest.raises(SpiceError):
        clockmis.check_log(GOOD_LOG + "doAnalyses: TRAN:  Timestep too small\n", 1.297e-9)


# ---------------------------------------------------------------
# netlist
# ---------------------------------------------------------------
def test_phase_delay_without_trim_pins_fails(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt khafe_phase ck p0 p1 p2 p3 p4 p5 sel ckd ckdb vdd vss\n"
                       "Nn1 ckd ck vss vss nmos_lvt nfin=1 l=20n\n.ends\n")
    with pytest.raises(NetlistError, match="ports"):
        clockmis.bench_cells(netlist)


def test_part_with_the_wrong_line_count_fails(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt khafe_dac clk tp tn vdd vss\n"
                       "Nmirp0 tp gp0 vdd vdd pmos_lvt nfin=1 l=20n\n.ends\n")
    subckts = clockmis.mismatch.read_subckts([netlist])
    with pytest.raises(NetlistError, match="1 lines kept"):
        clockmis.part_of(subckts, "khafe_dac", clockmis.DAC_OUTPUT,
                         clockmis.DAC_OUTPUT_LINES, "khafe_dac_output")


def test_seed_schedule_changes_select_between_edges():
    schedule = clockmis.seed_schedule(770 * PS, (40, 20))
    first, second = schedule.segments
    assert (first.select, first.skew, second.select, second.skew) == (0, 40, 1, 20)
    # midway between the last select-0 ckdb rise and the next ckd rise
    assert second.start == pytest.approx(770 * PS + 1.75 * PERIOD)
    assert schedule.stop > second.start + 2.25 * PERIOD
    # a skew code that changes with the select leaves one more period unread
    same = clockmis.seed_schedule(770 * PS, (32, 32))
    assert second.measure_from - same.segments[1].measure_from == pytest.approx(PERIOD)
    assert schedule.stop - same.stop == pytest.approx(PERIOD)


def test_table_windows_skip_a_period_after_each_change():
    schedule = clockmis.table_schedule()
    for before, after in zip(schedule.segments[1:], schedule.segments[2:]):
        assert after.start - before.start == pytest.approx(clockmis.TABLE_HOLD * PERIOD)
        # two pairs fit between the unread period and the next change
        assert after.start - before.measure_from >= 2 * PERIOD + HALF + 10 * PS

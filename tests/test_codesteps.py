# ---------------------------------------------------------------------------
# test_codesteps.py    edges, pulses and chain slip of the code-step run
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from khafe import codesteps
from khafe.codesteps import HALF_RATE, PERIOD, Result

CASES = Path(__file__).parent / "cases"
VDD   = 0.7
RAMP  = 6e-12
GRID  = 1e-12


# ---------------------------------------------------------------------------
# Synthetic waves
# ---------------------------------------------------------------------------

def square(grid, rises, falls, start_high=False):
    """A wave on grid with linear ramps centred on the given crossings."""
    marks = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    points_t, points_v = [grid[0]], [VDD if start_high else 0.0]
    for time, up in marks:
        points_t += [time - RAMP / 2, time + RAMP / 2]
        points_v += [0.0, VDD] if up else [VDD, 0.0]
    points_t.append(grid[-1])
    points_v.append(points_v[-1])
    return np.interp(grid, points_t, points_v)


def clock(grid, rises):
    """A clock from its rising crossings, each high for half its interval up to 62.5 ps."""
    rises = np.asarray(rises)
    gaps = np.append(np.diff(rises), PERIOD)
    falls = rises + np.minimum(PERIOD / 2, gaps / 2)
    return square(grid, rises, falls)


def halved(rises, delay=30e-12):
    """Output of two divide-by-2 stages: it toggles on every second input rising edge."""
    toggles = np.asarray(rises)[::2] + delay
    return toggles[0::2], toggles[1::2]


def synthetic_run(states, drop_monitor=None, line_ps=2.0):
    """Ideal waves of a schedule: delay 200 ps + line_ps a code, select adds half a period.

    The registers move on clk2g's rising edges, 50 ps late, as in the deck.
    """
    stop = 0.3e-9 + len(states) * HALF_RATE + 0.6e-9
    grid = np.arange(0.0, stop, GRID)
    launches = 20e-12 + PERIOD * np.arange(int(stop / PERIOD))
    changes = [0.0]
    data, monitor, data_count = [], [], 0
    def state(time):
        return states[min(np.searchsorted(changes, time, side="right") - 1, len(states) - 1)]

    # the line takes the code at launch, the select acts at its output
    for launch in launches:
        code, _, code_m, _ = state(launch)
        edge = launch + 200e-12 + line_ps * 1e-12 * code
        edge_m = launch + 200e-12 + line_ps * 1e-12 * code_m
        edge += state(edge)[1] * PERIOD / 2
        edge_m += state(edge_m)[3] * PERIOD / 2
        if not data or edge > data[-1] + 20e-12:
            data.append(edge)
            if edge > 0.45e-9:
                if data_count % 4 == 0:
                    changes.append(edge + 30e-12 + codesteps.REGISTER_DELAY)
                data_count += 1
        if not monitor or edge_m > monitor[-1] + 20e-12:
            monitor.append(edge_m)
    data, monitor = np.array(data), np.array(monitor)
    if drop_monitor is not None:
        monitor = np.delete(monitor, np.searchsorted(monitor, drop_monitor))
    changes = np.array(changes[1:len(states)])
    waves = {"time": grid}
    waves["v(ckd)"] = clock(grid, data)
    waves["v(ckdb)"] = clock(grid, data + PERIOD / 2)
    waves["v(ckm)"] = clock(grid, monitor)
    waves["v(ckmb)"] = clock(grid, monitor + PERIOD / 2)
    waves["v(clk2g)"] = square(grid, *halved(data[data > 0.45e-9]))
    waves["v(ckm2)"] = square(grid, *halved(monitor[monitor > 0.45e-9]))
    for name, column in (("pd0", 0), ("pds", 1), ("pm0", 2), ("pms", 3)):
        levels = [state[column] & 1 for state in states]
        moves = [(time, level) for time, level, previous in
                 zip(changes, levels[1:], levels[:-1]) if level != previous]
        waves[f"v({name})"] = square(grid, [time for time, level in moves if level],
                                     [time for time, level in moves if not level],
                                     start_high=bool(levels[0]))
    return waves


def small_schedule():
    start = (0, 0, 7, 0)
    states = [start] * 4
    states += [(k, 0, 7 - k, 0) for k in range(1, 8)]
    states += [(7, 1, 0, 0), (7, 1, 0, 1)]
    states += [(7 - k, 1, k, 1) for k in range(1, 8)]
    states += [(0, 0, 7, 1), start] + [start] * 4
    return states


# ---------------------------------------------------------------------------
# 8 GHz phases
# ---------------------------------------------------------------------------

def test_steady_clock_with_one_step_passes():
    grid = np.arange(0, 4e-9, GRID)
    rises = 20e-12 + PERIOD * np.arange(30)
    rises[15:] += 3e-12
    result = Result()
    codesteps.phase_edges("ckd", grid, clock(grid, rises), VDD, [], 0.0, result)
    assert result.misses == []
    assert result.figures["ckd_interval_max_ps"] == pytest.approx(128.0, abs=0.05)
    assert result.figures["ckd_interval_min_ps"] == pytest.approx(125.0, abs=0.05)
    assert result.figures["ckd_edges"] == 30


@pytest.mark.parametrize("change, words", [(7e-12, "128"), (-7e-12, "118"),
                                           (PERIOD, "250"), (-PERIOD / 2, "62")])
def test_long_short_lost_and_extra_edges_miss(change, words):
    grid = np.arange(0, 4e-9, GRID)
    rises = 20e-12 + PERIOD * np.arange(30)
    if change == PERIOD:
        rises = np.delete(rises, 12)
    elif change == -PERIOD / 2:
        rises = np.sort(np.append(rises, rises[12] + PERIOD / 2))
    else:
        rises[12:] += change
    result = Result()
    codesteps.phase_edges("ckm", grid, clock(grid, rises), VDD, [], 0.0, result)
    assert len(result.misses) == 1
    assert "ckm rising interval" in result.misses[0]
    assert result.figures["ckm_intervals_out"] >= 1


def test_worst_interval_is_named_in_either_order():
    grid = np.arange(0, 4e-9, GRID)
    for first, second in ((6e-12, 9e-12), (9e-12, 6e-12)):
        rises = 20e-12 + PERIOD * np.arange(30)
        rises[8:] += first
        rises[20:] += second
        result = Result()
        codesteps.phase_edges("ckd", grid, clock(grid, rises), VDD, [], 0.0, result)
        assert result.figures["ckd_interval_max_ps"] == pytest.approx(134.0, abs=0.05)
        assert "134.00 ps" in result.misses[0]
        assert result.figures["ckd_intervals_out"] == 2


@pytest.mark.parametrize("shift", [PERIOD / 2, -PERIOD / 2])
def test_half_period_jump_at_a_select_passes(shift):
    grid = np.arange(0, 4e-9, GRID)
    rises = 20e-12 + PERIOD * np.arange(30)
    mark = rises[12] + 10e-12
    rises[13:] += shift
    result = Result()
    codesteps.phase_edges("ckd", grid, clock(grid, rises), VDD, [mark], 0.0, result)
    assert result.misses == []
    assert result.figures["ckd_select_error_ps"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("shift", [0.0, PERIOD, PERIOD / 2 + 8e-12])
def test_wrong_jump_at_a_select_misses(shift):
    grid = np.arange(0, 4e-9, GRID)
    rises = 20e-12 + PERIOD * np.arange(30)
    mark = rises[12] + 10e-12
    rises[13:] += shift
    result = Result()
    codesteps.phase_edges("ckd", grid, clock(grid, rises), VDD, [mark], 0.0, result)
    assert any("select change" in miss for miss in result.misses)


def test_phase_without_edges_fails():
    grid = np.arange(0, 1e-9, GRID)
    with pytest.raises(ValueError):
        codesteps.phase_edges("ckd", grid, np.zeros(grid.size), VDD, [], 0.0, Result())


# ---------------------------------------------------------------------------
# clk2g and ckm2 pulses
# ---------------------------------------------------------------------------

def half_rate(grid, toggles):
    toggles = np.asarray(toggles)
    return square(grid, toggles[0::2], toggles[1::2])


def test_steady_half_rate_clock_passes():
    grid = np.arange(0, 6e-9, GRID)
    result = Result()
    codesteps.half_rate_pulses("clk2g", grid, half_rate(grid, 0.3e-9 + 250e-12 * np.arange(20)),
                               VDD, [], 0.0, result)
    assert result.misses == []
    assert result.figures["clk2g_width_min_ps"] == pytest.approx(250.0, abs=0.05)
    assert result.figures["clk2g_high_min_pct"] == pytest.approx(100.0)
    assert result.figures["clk2g_low_max_pct"] == pytest.approx(0.0)


def test_narrow_pulse_misses_and_is_allowed_only_beside_a_select():
    grid = np.arange(0, 6e-9, GRID)
    toggles = 0.3e-9 + 250e-12 * np.arange(20)
    toggles[9:] -= PERIOD / 2
    toggles[15:] += 9e-12
    wave = half_rate(grid, toggles)
    result = Result()
    codesteps.half_rate_pulses("clk2g", grid, wave, VDD, [], 0.0, result)
    assert len(result.misses) == 1 and "187.50 ps" in result.misses[0]
    assert result.figures["clk2g_width_max_ps"] == pytest.approx(259.0, abs=0.05)
    result = Result()
    codesteps.half_rate_pulses("clk2g", grid, wave, VDD, [toggles[8] - 100e-12], 0.0, result)
    assert result.misses == []
    toggles[15:] += 2e-12
    result = Result()
    codesteps.half_rate_pulses("clk2g", grid, half_rate(grid, toggles), VDD,
                               [toggles[8] - 100e-12], 0.0, result)
    assert len(result.misses) == 1 and "261.00 ps" in result.misses[0]
    assert result.figures["clk2g_width_min_ps"] == pytest.approx(187.5, abs=0.05)


def test_runt_beside_a_select_misses():
    grid = np.arange(0, 6e-9, GRID)
    toggles = 0.3e-9 + 250e-12 * np.arange(20)
    toggles = np.sort(np.append(toggles, [toggles[9] + 40e-12, toggles[9] + 80e-12]))
    result = Result()
    codesteps.half_rate_pulses("ckm2", grid, half_rate(grid, toggles), VDD,
                               [toggles[9] - 50e-12], 0.0, result)
    assert any("40.00 ps" in miss for miss in result.misses)


def test_pulse_short_of_the_rail_misses():
    grid = np.arange(0, 6e-9, GRID)
    wave = half_rate(grid, 0.3e-9 + 250e-12 * np.arange(20))
    pulse = (grid > 1.3e-9) & (grid < 1.55e-9)
    wave[pulse] = np.minimum(wave[pulse], 0.55)
    result = Result()
    codesteps.half_rate_pulses("clk2g", grid, wave, VDD, [], 0.0, result)
    assert len(result.misses) == 1 and "385.0 mV" not in result.misses[0]
    assert "550.0 mV" in result.misses[0]
    assert result.figures["clk2g_high_min_pct"] == pytest.approx(100 * 0.55 / VDD)


# ---------------------------------------------------------------------------
# Chain relation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("moved", [PERIOD, -PERIOD, 0.0])
def test_chain_slip_in_both_directions(moved):
    grid = np.arange(0, 12e-9, GRID)
    data = 0.3e-9 + 250e-12 * np.arange(44)
    monitor = data + 40e-12
    monitor[24:] += moved
    result = Result()
    codesteps.chain_relation(grid, half_rate(grid, data), half_rate(grid, monitor), VDD,
                             (0.0, 4e-9), (7e-9, 12e-9), result)
    assert result.figures["monitor_offset_before_ps"] == pytest.approx(40.0, abs=0.05)
    assert result.figures["monitor_slip_ps"] == pytest.approx(moved * 1e12, abs=0.05)
    assert len(result.misses) == (0 if moved == 0.0 else 1)


def test_chain_relation_needs_edges_in_both_holds():
    grid = np.arange(0, 12e-9, GRID)
    data = 0.3e-9 + 250e-12 * np.arange(44)
    with pytest.raises(ValueError):
        codesteps.chain_relation(grid, half_rate(grid, data), half_rate(grid, data + 40e-12),
                                 VDD, (0.0, 4e-9), (11.9e-9, 12e-9), Result())


# ---------------------------------------------------------------------------
# Whole runs
# ---------------------------------------------------------------------------

def test_schedule_steps_one_code_at_a_time():
    states = codesteps.schedule()
    codes = np.array(states)
    assert np.abs(np.diff(codes[:, 0])).max() == 1
    assert np.abs(np.diff(codes[:, 2])).max() == 1
    assert codes[:, 0].max() == 63 and codes[:, 2].min() == 0
    assert np.count_nonzero(np.diff(codes[:, 1])) == 2
    assert np.count_nonzero(np.diff(codes[:, 3])) == 2
    assert states[0] == states[-1]
    moved = np.count_nonzero(np.diff(codes, axis=0), axis=1)
    assert moved.max() == 2 and np.all(moved[np.diff(codes[:, 1]) != 0] == 1)


def test_state_file_lists_every_state_and_holds_the_last():
    states = small_schedule()
    lines = codesteps.state_file_text(states).splitlines()
    assert lines[0].startswith("*")
    assert lines[1].split()[-2:] == ["->", "1"]
    assert lines[-1].split()[-3:] == ["1", "->", str(len(states) - 1)]
    assert lines[1].split()[1:15] == ["0s"] * 7 + ["1s"] * 3 + ["0s"] * 4
    assert len(lines) == 1 + 2 * len(states)


def test_ideal_run_has_no_miss():
    states = small_schedule()
    result = codesteps.measure(synthetic_run(states), VDD, states)
    assert result.misses == []
    assert result.figures["data_changes"] == 14
    assert result.figures["data_select_changes"] == 2
    assert result.figures["monitor_slip_ps"] == pytest.approx(0.0, abs=0.05)
    assert result.figures["ckd_interval_max_ps"] == pytest.approx(127.0, abs=0.05)
    assert result.figures["ckm_interval_min_ps"] == pytest.approx(123.0, abs=0.05)
    assert result.figures["misses"] == 0


def test_large_step_and_lost_monitor_edge_miss():
    states = small_schedule()
    result = codesteps.measure(synthetic_run(states, line_ps=6.0), VDD, states)
    assert result.figures["ckd_interval_max_ps"] == pytest.approx(131.0, abs=0.05)
    assert result.figures["ckm_interval_min_ps"] == pytest.approx(119.0, abs=0.05)
    assert result.figures["ckd_intervals_out"] == 14
    assert result.figures["clk2g_width_error_ps"] == pytest.approx(6.0, abs=0.05)
    assert not any(miss.startswith("clk2g") for miss in result.misses)
    result = codesteps.measure(synthetic_run(states, line_ps=11.0), VDD, states)
    assert any(miss.startswith("clk2g has 14 pulses") for miss in result.misses)
    assert result.figures["clk2g_width_error_ps"] == pytest.approx(11.0, abs=0.05)
    waves = synthetic_run(states, drop_monitor=5.0e-9)
    result = codesteps.measure(waves, VDD, states)
    assert any("ckm rising interval of 250" in miss for miss in result.misses)
    assert abs(result.figures["monitor_slip_ps"]) == pytest.approx(125.0, abs=0.05)


def test_registers_that_did_not_step_fail():
    states = small_schedule()
    waves = synthetic_run(states)
    waves["v(pm0)"] = np.zeros(waves["time"].size)
    with pytest.raises(ValueError, match="monitor lines changed"):
        codesteps.measure(waves, VDD, states)


# ---------------------------------------------------------------------------
# Run files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["codesteps_garbled.txt", "codesteps_missing_column.txt",
                                  "codesteps_absent.txt"])
def test_garbled_or_missing_run_file_fails(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        codesteps.read_run(CASES / name)


def test_steps_are_named_by_their_codes_and_selects():
    states = small_schedule()
    steps = codesteps.Steps(1e-9 + HALF_RATE * np.arange(len(states) - 1), states)
    assert steps.name(0.5e-9) == "before the first step"
    assert steps.name(1e-9 + 3 * HALF_RATE + 20e-12) == (
        "20 ps after step 4 (data code 0 to 1, monitor code 7 to 6)")
    assert steps.name(1e-9 + 11 * HALF_RATE + 1e-12).endswith("(monitor select 0 to 1)")


# ---------------------------------------------------------------------------
# Probe
# ---------------------------------------------------------------------------

def test_line_bits_read_from_the_phase_delay():
    stages = codesteps.line_bits()
    assert stages["p0"] == [29]
    assert stages["p1"] == [13, 14]
    assert len(stages["p4"]) == 16 and len(stages["p5"]) == 32


def test_line_bits_refuse_a_delay_without_every_bit(tmp_path):
    path = tmp_path / "khafe_phase.sp"
    path.write_text("Ns0_0    u0_0   p5   vss  vss  nmos_lvt nfin=2 l=20n\n")
    with pytest.raises(ValueError):
        codesteps.line_bits(path)


def test_edge_stages_follow_one_edge_through_a_line_longer_than_a_period():
    grid = np.arange(0, 3e-9, GRID)
    launches = 0.2e-9 + PERIOD * np.arange(16)
    data = {}
    for stage in range(32):
        crossing = launches + 5e-12 * (stage + 1)
        if stage % 2:
            data[f"v(x.n{stage})"] = clock(grid, crossing)
        else:
            data[f"v(x.n{stage})"] = clock(grid, crossing - PERIOD / 2)
    output = launches[6] + 5e-12 * 32 + 20e-12
    times = codesteps.edge_stages(grid, data, "x", output, VDD)
    assert np.allclose(times, launches[6] + 5e-12 * np.arange(1, 33), atol=0.05e-12)

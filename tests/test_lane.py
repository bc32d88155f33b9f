# ---------------------------------------------------------------------------
# test_lane.py    lane bench word reading, monitor alignment and codes
# ---------------------------------------------------------------------------

import json

import numpy as np
import pytest

from khafe import lane, prbs

VDD = 0.7
PERIOD = 500e-12


# ---------------------------------------------------------------------------
# Synthetic deserialiser outputs
# ---------------------------------------------------------------------------

def square(t, period, delay):
    """Full-swing clock with 1 ps edges, rising at delay + k period."""
    phase = ((t - delay) % period) / period
    return np.where(phase < 0.5, VDD, 0.0)


def lane_data(bits, data_lag, monitor_words_late, words=12, step=5e-12):
    """Lines as the receive slice gives them: one 8-bit word per clk2g period.

    Word w carries sent[data_lag + 8 w ...]; the monitor's word w carries the
    even bits of data word w - monitor_words_late.
    """
    t = np.arange(0, lane.TX_START + lane.SETTLE_BITS * lane.UI + (words + 2) * PERIOD, step)
    clk = square(t, PERIOD, 10e-12)
    data = {"time": t, "v(clk2g)": clk}
    word = np.clip(np.floor((t - 10e-12) / PERIOD).astype(int), 0, None)
    first = lane.word_times(t, clk, VDD, lane.TX_START + lane.SETTLE_BITS * lane.UI)[0]
    first_word = int(np.floor((first - 10e-12) / PERIOD))
    index = word - first_word
    for position, name in enumerate(lane.DATA_ORDER):
        source = np.clip(data_lag + 8 * index + position, 0, len(bits) - 1)
        data[f"v({name})"] = VDD * bits[source].astype(float)
    for position, name in enumerate(lane.MONITOR_ORDER):
        source = np.clip(data_lag + 8 * (index - monitor_words_late) + 2 * position, 0,
                         len(bits) - 1)
        data[f"v({name})"] = VDD * bits[source].astype(float)
    return data


# ---------------------------------------------------------------------------
# Word times and lines
# ---------------------------------------------------------------------------

def test_word_times_sit_half_a_period_after_rising_edges():
    t = np.arange(0, 3e-9, 1e-12)
    clk = square(t, PERIOD, 100e-12)
    times = lane.word_times(t, clk, VDD, 0.0)
    assert times[0] == pytest.approx(100e-12 + 0.5 * PERIOD, abs=2e-12)
    assert np.diff(times) == pytest.approx(np.full(len(times) - 1, PERIOD), abs=2e-12)


def test_word_times_need_a_running_clock():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(RuntimeError):
        lane.word_times(t, np.zeros_like(t), VDD, 0.0)


def test_lines_are_serialised_in_the_stated_order():
    bits = prbs.prbs7(200)
    data = lane_data(bits, data_lag=5, monitor_words_late=1)
    times = lane.word_times(data["time"], data["v(clk2g)"], VDD,
                            lane.TX_START + lane.SETTLE_BITS * lane.UI)
    received = lane.read_lines(data["time"], data, lane.DATA_ORDER, times, VDD)
    assert received[:40].tolist() == bits[5:45].tolist()
    swapped = lane.read_lines(data["time"], data, list(reversed(lane.DATA_ORDER)), times, VDD)
    assert swapped[:8].tolist() == bits[5:13][::-1].tolist()


def test_missing_line_fails():
    bits = prbs.prbs7(200)
    data = lane_data(bits, data_lag=5, monitor_words_late=1)
    del data["v(d3)"]
    times = lane.word_times(data["time"], data["v(clk2g)"], VDD, 0.0)
    with pytest.raises(KeyError):
        lane.read_lines(data["time"], data, lane.DATA_ORDER, times, VDD)


# ---------------------------------------------------------------------------
# Monitor alignment
# ---------------------------------------------------------------------------

def test_monitor_at_its_nominal_latency_has_no_slip():
    bits = prbs.prbs7(200)
    slip, errors, count = lane.monitor_alignment(lane_data(bits, 9, lane.MONITOR_LATENCY),
                                                 bits, VDD)
    assert (slip, errors) == (0, 0)
    assert count > 0


@pytest.mark.parametrize("late, expected", [(lane.MONITOR_LATENCY + 1, -1),
                                            (lane.MONITOR_LATENCY - 1, 1)])
def test_monitor_slip_has_the_sign_of_the_word_offset(late, expected):
    bits = prbs.prbs7(260)
    slip, errors, _ = lane.monitor_alignment(lane_data(bits, 30, late), bits, VDD)
    assert slip == expected
    assert errors == 0


# ---------------------------------------------------------------------------
# Codes file
# ---------------------------------------------------------------------------

def test_codes_file_is_checked(tmp_path):
    good = {"dly": 2, "taps": [[21, 1], [31, 0], [15, 1], [4, 1], [0, 0]], "trim_even": 32,
            "trim_odd": 32, "trim_mon": 32, "vth": 32, "phase_data": 37, "phase_mon": 0}
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(good))
    assert lane.Codes.load(path).phase_data == 37
    for key, value in (("dly", 32), ("phase_data", 64), ("taps", [[32, 0]] * 5)):
        path.write_text(json.dumps({**good, key: value}))
        with pytest.raises(ValueError):
            lane.Codes.load(path)
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        lane.Codes.load(path)
    missing = dict(good)
    del missing["vth"]
    path.write_text(json.dumps(missing))
    with pytest.raises(KeyError):
        lane.Codes.load(path)


def test_skew_code_defaults_to_32_and_is_checked(tmp_path):
    good = {"dly": 2, "taps": [[21, 1], [31, 0], [15, 1], [4, 1], [0, 0]], "trim_even": 32,
            "trim_odd": 32, "trim_mon": 32, "vth": 32, "phase_data": 37, "phase_mon": 0}
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(good))
    assert lane.Codes.load(path).skew == 32
    path.write_text(json.dumps({**good, "skew": 5}))
    assert lane.Codes.load(path).skew == 5
    for value in (-1, 64):
        path.write_text(json.dumps({**good, "skew": value}))
        with pytest.raises(ValueError, match="skew"):
            lane.Codes.load(path)


def test_skew_code_drives_pins_sk0_to_sk5():
    codes = lane.Codes(dly=8, taps=[(0, 0)] * 5, trim_even=32, trim_odd=32, trim_mon=32,
                       vth=32, phase_data=0, phase_mon=0, skew=37)
    levels = {line.split()[1]: line.split()[3] for line in lane.code_lines(codes)}
    assert [levels[f"sk{bit}"] for bit in range(6)] == ["{vdd}", "{0}", "{vdd}", "{0}", "{0}", "{vdd}"]


def test_rx_ports_follow_the_receive_slice():
    from pathlib import Path
    text = (Path(__file__).resolve().parent.parent / "circuits" / "khafe_rx.sp").read_text()
    header = text[text.index(".subckt khafe_rx"):]
    words = []
    for line in header.splitlines():
        if words and not line.startswith("+"):
            break
        words += line.lstrip("+").split()
    ports = words[2:]
    assert lane.rx_ports()[:-2] == ports[:-2]
    assert ports.index("sk0") == ports.index("pds") + 1


# ---------------------------------------------------------------------------
# Bench clock
# ---------------------------------------------------------------------------

def pwl_points(text):
    values = np.array(text.split(), dtype=float)
    return values[0::2], values[1::2]


def test_clock_starts_at_its_mean_and_toggles_every_ui():
    positive, negative = lane.clock_pwl(2e-9)
    t, vp = pwl_points(positive)
    _, vn = pwl_points(negative)
    assert vp[0] == pytest.approx(lane.CLK_COMMON)
    assert vn[0] == pytest.approx(lane.CLK_COMMON)
    assert np.max(vp) == pytest.approx(lane.CLK_COMMON + lane.CLK_SWING / 2)
    assert np.min(vp) == pytest.approx(lane.CLK_COMMON - lane.CLK_SWING / 2)
    grid = np.arange(0, 2e-9, 0.1e-12)
    diff = np.interp(grid, t, vp) - np.interp(grid, t, vn)
    rises = lane.waves.crossings(grid, diff, 0.0, "rise")
    falls = lane.waves.crossings(grid, diff, 0.0, "fall")
    # the first edge leaves the mean, so the first full crossing is a fall
    assert diff[int(lane.CLK_DELAY / 0.1e-12) + 200] > 0
    assert rises[0] == pytest.approx(lane.CLK_DELAY + 2 * lane.UI, abs=0.2e-12)
    assert falls[0] == pytest.approx(lane.CLK_DELAY + lane.UI, abs=0.2e-12)
    assert np.diff(rises) == pytest.approx(np.full(len(rises) - 1, 2 * lane.UI), abs=0.2e-12)


# ---------------------------------------------------------------------------
# Mismatch draw
# ---------------------------------------------------------------------------

def test_lane_carries_the_same_draw_as_the_slicer_bench(tmp_path):
    from pathlib import Path
    from khafe import mismatch
    circuits = Path(__file__).resolve().parent.parent / "circuits"
    netlist = tmp_path / "leaves.sp"
    netlist.write_text("".join(f".include {leaf}\n" for leaf in sorted(circuits.glob("khafe_*.sp"))
                               if leaf.stem not in ("khafe_ffe", "khafe_rx")))
    path, name = lane.mismatched_rx(netlist, tmp_path, lane.MISMATCH_SEED)
    text = path.read_text()
    devices = [line for line in text.splitlines() if line[:1].lower() == "n"]
    assert len(devices) > 2000 and all("delvtrand=" in line for line in devices)

    # the even slicer's input device, as the slicer bench writes it for the same seed
    subckts = mismatch.read_subckts([netlist])
    bench = mismatch.mismatched(subckts, "khafe_slicer", "xrx.xseven", lane.MISMATCH_SEED, "b")
    shift = bench.devices["xrx.xseven.ninp"]
    written = [float(line.split("delvtrand=")[1]) for line in devices
               if line.startswith("Ninp ")]
    assert any(abs(value + shift) < 1e-8 for value in written)

    codes = lane.Codes(dly=8, taps=[(0, 0), (16, 0), (8, 1), (0, 0), (0, 0)], trim_even=32,
                       trim_odd=32, trim_mon=32, vth=32, phase_data=0, phase_mon=0)
    deck = lane.build_deck("h.spice", netlist, codes, prbs.prbs7(20), 1e-9, tmp_path / "d.dat",
                           receiver=(path, name)).splitlines()
    assert f".include {path}" in deck
    assert [line.split()[-1] for line in deck if line.startswith("Xrx ")] == [name]


# ---------------------------------------------------------------------------
# Supply groups for the energy by block
# ---------------------------------------------------------------------------

GROUPED_TOP = """.subckt top a vdd vss
Xterm a b c vdd vss term_1
Xffe b c d vdd vss ffe_2
.ends top
"""


def grouped(monkeypatch, groups):
    monkeypatch.setattr(lane, "SUPPLY_GROUPS", groups)


def test_supply_groups_put_each_block_behind_its_source(monkeypatch):
    grouped(monkeypatch, {"ffe": ("xterm",), "rest": ("xffe",)})
    lines = lane.supply_groups(GROUPED_TOP, "top").splitlines()
    assert "Xterm a b c vdd_ffe vss term_1" in lines
    assert "Xffe b c d vdd_rest vss ffe_2" in lines
    assert lines[-3:] == ["Rsup_ffe vdd vdd_ffe 0.001", "Rsup_rest vdd vdd_rest 0.001", ".ends top"]


def test_supply_groups_refuse_an_instance_in_no_group(monkeypatch):
    import pytest
    grouped(monkeypatch, {"ffe": ("xterm",)})
    with pytest.raises(ValueError, match="Xffe is in no supply group"):
        lane.supply_groups(GROUPED_TOP, "top")


def test_supply_groups_refuse_a_missing_instance_or_top(monkeypatch):
    import pytest
    grouped(monkeypatch, {"ffe": ("xterm", "xffe", "xsum")})
    with pytest.raises(ValueError, match="no instance xsum"):
        lane.supply_groups(GROUPED_TOP, "top")
    with pytest.raises(ValueError, match="no subcircuit other"):
        lane.supply_groups(GROUPED_TOP, "other")


def test_supply_groups_of_the_receive_slice_hold_every_instance(tmp_path):
    from pathlib import Path
    circuits = Path(__file__).resolve().parent.parent / "circuits"
    netlist = tmp_path / "leaves.sp"
    netlist.write_text("".join(f".include {leaf}\n" for leaf in sorted(circuits.glob("khafe_*.sp"))
                               if leaf.stem not in ("khafe_ffe", "khafe_rx")))
    path, name = lane.mismatched_rx(netlist, tmp_path, lane.MISMATCH_SEED)
    text = path.read_text()
    for group in lane.SUPPLY_GROUPS:
        assert f"Rsup_{group} vdd vdd_{group} 0.001" in text
    top = text[text.index(f".subckt {name}"):]
    top = top[:top.index(".ends")]
    assert " vdd vss " not in top.split("\n", 1)[1]

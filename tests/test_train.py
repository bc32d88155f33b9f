# ---------------------------------------------------------------------------
# test_train.py    training runner: registers from tables, result files
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from khafe import train
from khafe.model.tables import UI, reference_tables

CASES = Path(__file__).parent / "cases"


def flat_tables(gain=0.05, phase_step=1.25e-12):
    """Lossless channel scaled by gain: one tap at full code peaks at 0.8 V times gain."""
    return reference_tables(channel_transfer=lambda f: gain * np.ones(f.size),
                            phase_step=phase_step)


# ---------------------------------------------------------------------------
# Registers from the tables
# ---------------------------------------------------------------------------

def test_equal_dacs_give_unit_ratio():
    settings = train.register_settings(flat_tables())
    assert settings["trim_ratio"] == 16
    assert settings["trim_invert"] == 0


def test_ratio_follows_threshold_over_trim_both_ways():
    tables = flat_tables()
    tables.threshold_mv = 1.0 * (np.arange(64) - 32)
    assert train.register_settings(tables)["trim_ratio"] == 8
    tables.threshold_mv = 2.0 * (np.arange(64) - 32)
    tables.trim_mv = 1.0 * (np.arange(64) - 32)
    assert train.register_settings(tables)["trim_ratio"] == 32


def test_falling_trim_sets_invert():
    tables = flat_tables()
    tables.trim_mv = -2.0 * (np.arange(64) - 32)
    settings = train.register_settings(tables)
    assert settings["trim_invert"] == 1
    assert settings["trim_ratio"] == 16


def test_falling_threshold_is_refused():
    tables = flat_tables()
    tables.threshold_mv = -2.0 * (np.arange(64) - 32)
    with pytest.raises(ValueError):
        train.register_settings(tables)


def test_ui_codes_from_phase_step():
    assert train.register_settings(flat_tables(phase_step=1.25e-12))["ui_data"] == 50
    assert train.register_settings(flat_tables(phase_step=2.5e-12))["ui_mon"] == 25
    falling = np.vstack([-1e-12 * np.arange(64), UI - 1e-12 * np.arange(64)])
    with pytest.raises(ValueError):
        train.ui_codes(falling)


def test_dlev_of_an_ideal_channel():
    # 40 mV at full code, so 24 codes of main tap reach 24 * 40 / 31 = 31.0 mV,
    # 15.5 threshold codes of 2 mV
    assert train.dlev_code(flat_tables(gain=0.05)) in (15, 16)
    # half the channel gain halves dLev
    assert train.dlev_code(flat_tables(gain=0.025)) in (7, 8)
    # a larger main target raises it in proportion
    assert train.dlev_code(flat_tables(gain=0.025), main_target=12) in (3, 4)


def test_dlev_clips_at_the_threshold_reach():
    assert train.dlev_code(flat_tables(gain=0.5)) == 31


def test_garbled_dac_table_fails():
    tables = flat_tables()
    tables.trim_mv = np.arange(63.0)
    with pytest.raises(ValueError):
        train.register_settings(tables)
    tables.trim_mv = np.full(64, np.nan)
    with pytest.raises(ValueError):
        train.register_settings(tables)


def test_setting_writes_pack_the_fields():
    writes = dict(train.setting_writes({"dlev": 20, "trim_ratio": 17, "trim_invert": 1,
                                        "ui_data": 52, "ui_mon": 50, "start_delay": 9}))
    assert writes[train.A_DELAY] == 9
    assert writes[train.A_DLEV] == 20
    assert writes[train.A_TRIM] == 17 | 1 << 8
    assert writes[train.A_UI_CODES] == 52 | 50 << 8


# ---------------------------------------------------------------------------
# Result files
# ---------------------------------------------------------------------------

def test_good_result_is_read():
    result = train.read_result(CASES / "train_result_good.json")
    assert result.codes["taps"] == [-1, 24, -9, 1, 0]
    assert result.codes["skew"] == 29
    assert result.bringup_words == 1234567
    assert result.last.done and not result.last.failed
    assert result.contour[10] == [20, 44] and result.contour[0] is None
    assert result.slip == -2


def test_step_words_are_read(tmp_path):
    data = json.loads((CASES / "train_result_good.json").read_text())
    data["runs"][0]["step_words"] = {"offset": 2400, "scan": 557056}
    path = tmp_path / "result.json"
    path.write_text(json.dumps(data))
    assert train.read_result(path).last.step_words["scan"] == 557056


def test_flag_names_follow_the_bits():
    result = train.read_result(CASES / "train_result_good.json")
    run = result.last
    run.flags = 1 << 8 | 1 << 0
    assert run.flag_names == ["trim_even_rail", "timeout"]
    run.flags = 1 << 7
    assert run.flag_names == ["main_tap_full"]
    run.flags = 1 << 10 | 1 << 9
    assert run.flag_names == ["skew_rail", "no_skew_edge"]


def test_missing_result_fails(tmp_path):
    with pytest.raises(train.ResultError):
        train.read_result(tmp_path / "result.json")


def test_garbled_result_fails():
    with pytest.raises(train.ResultError):
        train.read_result(CASES / "train_result_garbled.json")


def test_incomplete_result_fails():
    with pytest.raises(train.ResultError):
        train.read_result(CASES / "train_result_incomplete.json")


@pytest.mark.parametrize("change", [
    lambda data: data["codes"].update(taps=[0, 32, 0, 0, 0]),
    lambda data: data["codes"].update(taps=[0, 1, 0, 0]),
    lambda data: data["codes"].pop("trim_even"),
    lambda data: data["codes"].pop("skew"),
    lambda data: data["codes"].update(skew="32"),
    lambda data: data.update(contour=data["contour"][:63]),
    lambda data: data["contour"].__setitem__(20, [20]),
    lambda data: data["runs"][0].update(done="yes"),
    lambda data: data.update(cpu_seconds="fast"),
    lambda data: data.update(runs=[]),
    lambda data: data["runs"][0].update(step_words={"warp": 3}),
    lambda data: data["runs"][0].update(step_words={"scan": "long"}),
])
def test_wrong_field_fails(tmp_path, change):
    data = json.loads((CASES / "train_result_good.json").read_text())
    change(data)
    path = tmp_path / "result.json"
    path.write_text(json.dumps(data))
    with pytest.raises(train.ResultError):
        train.read_result(path)


# ---------------------------------------------------------------------------
# Start delay code
# ---------------------------------------------------------------------------

def test_settings_start_from_the_start_delay():
    assert train.register_settings(flat_tables())["start_delay"] == train.START_DELAY


def test_settings_write_the_start_delay_first():
    settings = {"dlev": 20, "trim_ratio": 17, "trim_invert": 1, "ui_data": 52, "ui_mon": 50,
                "start_delay": 9}
    assert train.setting_writes(settings)[0] == [train.A_DELAY, 9]

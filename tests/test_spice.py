# ---------------------------------------------------------------
# test_spice.py    ngspice runs, log checks and wrdata tables
# ---------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from khafe.spice import SpiceError, read_wrdata, run, write_spiceinit

CASES = Path(__file__).parent / "cases"
PDK_ROOT = "/opt/pdk"


def run_folder(tmp_path, deck_name):
    write_spiceinit(tmp_path, PDK_ROOT)
    shutil.copy(CASES / deck_name, tmp_path)
    return tmp_path


def test_ngspice_is_installed():
    assert shutil.which("ngspice") is not None


def test_write_spiceinit(tmp_path):
    path = write_spiceinit(tmp_path / "run", PDK_ROOT)
    assert path.read_text().splitlines() == [
        "set num_threads=1",
        "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi",
    ]
    with pytest.raises(FileNotFoundError):
        write_spiceinit(tmp_path, tmp_path / "no_kit")


# ---------------------------------------------------------------
# runs
# ---------------------------------------------------------------
def test_run_inverter_and_read_its_table(tmp_path):
    folder = run_folder(tmp_path, "inverter_tran.sp")
    log = run("inverter_tran.sp", folder, timeout_s=60)
    assert "No. of Data Rows" in log.read_text()
    table = read_wrdata(folder / "out.txt", ["v(out)", "v(in)", "i(vdd)"])
    time, out, supply = table["time"], table["v(out)"], table["i(vdd)"]
    assert time[0] == 0.0 and time[-1] == pytest.approx(300e-12, rel=1e-9, abs=0)
    assert np.all(np.diff(time) > 0)
    # output high before the input edge, low after it
    assert out[time < 90e-12].min() > 0.69
    assert out[(time > 140e-12) & (time < 150e-12)].max() < 0.01
    # ngspice reports current into the source's positive pin
    assert supply.mean() < 0


def test_aborted_run_that_exits_zero_raises(tmp_path):
    folder = run_folder(tmp_path, "abort_mid_tran.sp")
    plain = subprocess.run(
        ["ngspice", "-b", "abort_mid_tran.sp", "-o", "plain.log"], cwd=folder, capture_output=True
    )
    assert plain.returncode == 0
    with pytest.raises(SpiceError, match="(?i)timestep too small"):
        run("abort_mid_tran.sp", folder, timeout_s=60)


def test_missing_model_raises(tmp_path):
    folder = run_folder(tmp_path, "missing_model.sp")
    with pytest.raises(SpiceError, match="nmos_absent"):
        run("missing_model.sp", folder, timeout_s=60)


def test_run_without_analysis_raises(tmp_path):
    folder = run_folder(tmp_path, "no_analysis.sp")
    with pytest.raises(SpiceError, match="no analysis"):
        run("no_analysis.sp", folder, timeout_s=60)


def test_timeout_raises(tmp_path):
    folder = run_folder(tmp_path, "slow_tran.sp")
    with pytest.raises(SpiceError, match="timed out"):
        run("slow_tran.sp", folder, timeout_s=1)


def test_missing_deck_raises(tmp_path):
    with pytest.raises(SpiceError):
        run("absent.sp", tmp_path, timeout_s=10)


# ---------------------------------------------------------------
# wrdata tables
# ---------------------------------------------------------------
def test_read_wrdata_columns_by_name():
    table = read_wrdata(CASES / "wrdata_good.txt", ["v(in)", "V(OUT)"])
    assert np.allclose(table["time"], [0.0, 1e-12, 2e-12])
    assert np.allclose(table["v(in)"], [0.0, 0.1, 0.2])
    assert np.allclose(table["V(OUT)"], [0.7, 0.65, 0.6])


@pytest.mark.parametrize(
    "name",
    [
        "wrdata_garbled.txt",
        "wrdata_short_row.txt",
        "wrdata_empty.txt",
        "wrdata_header_only.txt",
        "wrdata_nan.txt",
        "wrdata_no_header.txt",
        "wrdata_two_scales.txt",
    ],
)
def test_read_wrdata_bad_table_raises(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, ["v(out)"])


def test_read_wrdata_missing_name_or_file_raises():
    with pytest.raises(ValueError, match="v\\(absent\\)"):
        read_wrdata(CASES / "wrdata_good.txt", ["v(absent)"])
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "absent.txt", ["v(out)"])

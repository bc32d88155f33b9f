# ---------------------------------------------------------------------------
# test_tubplot.py    bathtub curves and plot from a model bench record
# ---------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from khafe import tubplot

CASES = Path(__file__).parent / "cases"


def record(name="bathtub_good.json"):
    return json.loads((CASES / name).read_text())


def test_odd_curve_sits_at_its_own_instant():
    even, odd = tubplot.bathtub_curves(record())
    assert even[0] == "even" and odd[0] == "odd"
    assert even[3] == 0.0
    # the odd instant is 18.75 ps (0.3 UI) before the even one
    assert odd[3] == pytest.approx(-0.3, abs=1e-9)
    assert odd[1] - even[1] == pytest.approx(np.full(even[1].size, -0.3), abs=1e-9)
    assert np.array_equal(odd[2], np.asarray(record()["odd"]["ber"]))


def test_skew_keeps_its_sign_when_the_instants_swap():
    swapped = record()
    swapped["even"]["instant_ps"], swapped["odd"]["instant_ps"] = (
        swapped["odd"]["instant_ps"], swapped["even"]["instant_ps"])
    assert tubplot.bathtub_curves(swapped)[1][3] == pytest.approx(0.3, abs=1e-9)


def test_skew_is_taken_within_half_a_ui():
    late = record()
    late["odd"]["instant_ps"] = late["even"]["instant_ps"] + 0.8 * 62.5
    assert tubplot.bathtub_curves(late)[1][3] == pytest.approx(-0.2, abs=1e-9)


@pytest.mark.parametrize("name", ["bathtub_garbled.json", "bathtub_short.json"])
def test_garbled_record_fails(name):
    with pytest.raises(ValueError):
        tubplot.bathtub_curves(record(name))


def test_error_rate_out_of_range_fails():
    bad = record()
    bad["even"]["ber"][0] = -1e-3
    with pytest.raises(ValueError):
        tubplot.bathtub_curves(bad)


def run_folder(root, case):
    folder = root / "runs" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "bathtub.json")
    (root / "commit").write_text("1f80e66\n")
    (root / "command").write_text("signoff sim signoff/khafe.toml model --corner tt\n")
    return root


def test_plot_is_a_small_png(tmp_path):
    png = tmp_path / "bathtub.png"
    assert tubplot.main([str(run_folder(tmp_path, "bathtub_good.json")), str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 60_000


@pytest.mark.parametrize("case", ["bathtub_garbled.json", "bathtub_short.json"])
def test_garbled_run_writes_no_plot(tmp_path, case):
    png = tmp_path / "bathtub.png"
    assert tubplot.main([str(run_folder(tmp_path, case)), str(png)]) == 1
    assert not png.exists()


def test_run_without_a_record_fails(tmp_path):
    root = run_folder(tmp_path, "bathtub_good.json")
    (root / "runs" / "spec" / "model" / "tt" / "bathtub.json").unlink()
    assert tubplot.main([str(root), str(tmp_path / "bathtub.png")]) == 1

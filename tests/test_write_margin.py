"""meas/write_margin.py against made-up level lists (tests/cases/wm_*.dat, VDD = 1.8 V)."""
import os
import shutil
import subprocess
import sys

import pytest

from meas import write_margin as wm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8


def margin(name):
    v, q = wm.load_levels(os.path.join(CASES, name))
    return wm.write_margin(v, q, VDD)[0]


def run_post(tmp_path, name):
    if name is not None:
        shutil.copy(os.path.join(CASES, name), tmp_path / "wm_levels.dat")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDDA=str(VDD),
               SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "meas/write_margin.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_known_answer_with_fine_levels():
    assert margin("wm_known.dat") == pytest.approx(0.651, abs=1e-9)


def test_known_answer_coarse_only():
    assert margin("wm_coarse.dat") == pytest.approx(0.45, abs=1e-9)


def test_order_of_lines_does_not_matter():
    v, q = wm.load_levels(os.path.join(CASES, "wm_known.dat"))
    assert wm.write_margin(v[::-1], q[::-1], VDD)[0] == pytest.approx(0.651, abs=1e-9)


def test_never_flipping_sample_is_zero_and_kept(tmp_path):
    assert margin("wm_never.dat") == 0.0
    res = run_post(tmp_path, "wm_never.dat")
    assert res.returncode == 0, res.stderr
    assert res.stdout.strip() == "write_margin_mv = 0.00"


def test_first_level_that_holds_counts_not_a_later_flip():
    """Counting up from 0 V: a flip above the first held level does not move the margin."""
    v = [0.0, 0.02, 0.04, 0.06, 0.08]
    q = [0.1, 0.1, 1.6, 0.1, 1.6]
    m, info = wm.write_margin(v, q, VDD)
    assert m == pytest.approx(0.03)
    assert info["reflips_v"] == [0.06]


@pytest.mark.parametrize("name", ["wm_truncated.dat", "wm_gap.dat", "wm_no_zero.dat",
                                  "wm_all_flip.dat"])
def test_broken_sweep_is_an_error(name, tmp_path):
    with pytest.raises(wm.SweepError):
        margin(name)
    res = run_post(tmp_path, name)
    assert res.returncode != 0
    assert "write_margin_mv" not in res.stdout


def test_empty_and_missing_files_are_errors(tmp_path):
    with pytest.raises(wm.SweepError):
        wm.write_margin([], [], VDD)
    res = run_post(tmp_path, None)
    assert res.returncode != 0
    (tmp_path / "wm_levels.dat").write_text("* header only\n")
    res = run_post(tmp_path, None)
    assert res.returncode != 0


def test_post_prints_known_answer(tmp_path):
    res = run_post(tmp_path, "wm_known.dat")
    assert res.returncode == 0, res.stderr
    assert res.stdout.strip() == "write_margin_mv = 651.00"

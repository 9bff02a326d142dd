"""meas/snm.py against synthetic butterflies of known SNM (tests/cases/snm_*).

The cases are written by tests/cases/make_butterflies.py from ideal piecewise-linear
inverters, whose largest squares follow in closed form from the lines' knees (the
derivation is in that file's opening text).
"""
import json
import os
import subprocess
import sys

import numpy as np
import pytest

from meas import snm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
KNOWN = ["snm_pwl_sym", "snm_pwl_skew", "snm_pwl_162", "snm_monostable"]
BROKEN = ["snm_truncated", "snm_gap"]
TOL = 0.05  # the specification's acceptance: within 5 %


def case(name):
    folder = os.path.join(CASES, name)
    with open(os.path.join(folder, "case.json")) as f:
        return folder, json.load(f)


def curves(folder, cond):
    qr, qbr = snm.load_curve(os.path.join(folder, "snm_%s_r.dat" % cond))
    qbl, ql = snm.load_curve(os.path.join(folder, "snm_%s_l.dat" % cond))
    return qr, qbr, qbl, ql


def run_post(folder, vdd):
    env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDDA=str(vdd), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, "meas/snm.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, _, value = line.partition("=")
        out[name.strip()] = float(value)
    return out


@pytest.mark.parametrize("name", KNOWN)
@pytest.mark.parametrize("cond", ["read", "hold"])
def test_known_answer(name, cond):
    folder, want = case(name)
    got = 1e3 * snm.snm_from_files(os.path.join(folder, "snm_%s_r.dat" % cond),
                                   os.path.join(folder, "snm_%s_l.dat" % cond), want["vdd"])
    ref = want["%s_snm_mv" % cond]
    if ref == 0:
        assert got == 0.0
    else:
        assert abs(got - ref) <= TOL * ref, (got, ref)


def test_both_lobes_of_skewed_butterfly():
    folder, want = case("snm_pwl_skew")
    lobes = sorted(1e3 * np.array(snm.lobe_squares(*curves(folder, "read"))))
    for got, ref in zip(lobes, sorted([want["lobe_ul_mv"], want["lobe_lr_mv"]])):
        assert abs(got - ref) <= TOL * ref


@pytest.mark.parametrize("name", KNOWN)
def test_lobe_order_does_not_matter(name):
    """Exchanging the two half-cell curves swaps the lobes and keeps the SNM."""
    folder, want = case(name)
    qr, qbr, qbl, ql = curves(folder, "read")
    a = snm.butterfly_snm(qr, qbr, qbl, ql, want["vdd"])
    b = snm.butterfly_snm(qbl, ql, qr, qbr, want["vdd"])
    assert a == pytest.approx(b, abs=1e-6)
    la, lb = snm.lobe_squares(qr, qbr, qbl, ql), snm.lobe_squares(qbl, ql, qr, qbr)
    assert la == pytest.approx(lb[::-1], abs=1e-6)


@pytest.mark.parametrize("name", BROKEN)
def test_broken_sweep_raises(name):
    folder, want = case(name)
    with pytest.raises(snm.SweepError):
        snm.snm_from_files(os.path.join(folder, "snm_read_r.dat"),
                           os.path.join(folder, "snm_read_l.dat"), want["vdd"])


def test_sweep_short_of_a_higher_supply_raises():
    """A whole 0..1.8 V sweep is truncated for a 1.98 V run."""
    folder, _ = case("snm_pwl_sym")
    with pytest.raises(snm.SweepError):
        snm.snm_from_files(os.path.join(folder, "snm_read_r.dat"),
                           os.path.join(folder, "snm_read_l.dat"), 1.98)


def test_sweep_not_from_zero_raises():
    x = np.linspace(0.1, 1.8, 300)
    with pytest.raises(snm.SweepError):
        snm.check_sweep(x, 1.8 - x, 1.8)


def test_non_finite_raises():
    x = np.linspace(0, 1.8, 300)
    y = 1.8 - x
    y[100] = np.nan
    with pytest.raises(snm.SweepError):
        snm.check_sweep(x, y, 1.8)


@pytest.mark.parametrize("name", KNOWN)
def test_post_prints_figures(name):
    folder, want = case(name)
    res = run_post(folder, want["vdd"])
    assert res.returncode == 0, res.stderr
    got = figures(res.stdout)
    for cond in ("read", "hold"):
        ref = want["%s_snm_mv" % cond]
        assert abs(got["%s_snm_mv" % cond] - ref) <= max(TOL * ref, 1e-9)


@pytest.mark.parametrize("name", BROKEN)
def test_post_fails_on_broken_sweep(name):
    folder, want = case(name)
    res = run_post(folder, want["vdd"])
    assert res.returncode != 0
    assert "_snm_mv" not in res.stdout


def test_post_fails_without_files(tmp_path):
    res = run_post(str(tmp_path), 1.8)
    assert res.returncode != 0

"""The committed macro decks and their includes equal what their generator writes today, with
the read_energy split's device names taken from a fresh extraction of the drawn slice."""
import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches", "gen"))
import macro_benches  # noqa: E402


@pytest.fixture(scope="module")
def extracted():
    subprocess.run(["make", "-s", "layout"], cwd=ROOT, check=True)
    subprocess.run(["signoff", "extract", "signoff/colslice.toml", "tr_colslice"], cwd=ROOT,
                   check=True)
    assert os.path.exists(macro_benches.EXTRACTED)


@pytest.mark.parametrize("make", macro_benches.DECKS, ids=lambda f: f.__name__)
def test_deck_is_current(extracted, make):
    for path, text in make().items():
        with open(os.path.join(macro_benches.BENCHES, path)) as f:
            assert f.read() == text, f"benches/{path} differs from its generator"


def test_split_names_a_device_of_each_kind(extracted):
    devs = macro_benches.split_devices()
    assert sorted(devs) == ["pre", "preb", "sa", "sr"]
    assert len([p for p, _, _ in devs["pre"] if ".xev." in p]) == 8 * 2
    assert len([p for p, _, _ in devs["pre"] if ".xod." in p]) == 8 * 2

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))
import run  # noqa: E402

AMP = 0.4


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return run.build(str(folder)), folder


def held_hd3(model, params, amp=AMP):
    exe, folder = model
    return run.model(exe, str(CASES / params), str(folder / (params + ".dat")), amp)["hd3_dbc"]


def test_known_cubic_gives_its_hd3(model):
    alpha1, alpha3 = 0.45, -0.01
    expected = 20 * math.log10(abs(alpha3) * AMP**2 / (4 * alpha1))
    assert held_hd3(model, "model_cubic.params") == pytest.approx(expected, abs=0.1)


def test_no_cubic_gives_no_hd3(model):
    assert held_hd3(model, "model_linear.params") < -200


def test_garbled_parameter_file_fails_clearly(model):
    exe, folder = model
    garbled = CASES / "model_garbled.params"
    p = subprocess.run([exe, "--params", str(garbled), "--out", str(folder / "garbled.dat")],
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 2
    assert f"{garbled}:4: '-0.0l' is not a number" in p.stderr
    assert not os.path.exists(folder / "garbled.dat")

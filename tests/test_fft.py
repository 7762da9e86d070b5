"""Tests of tools/fft.py, the held-output FFT of the hold-mode HD3 bench.

The records are synthetic (tests/cases/make_cases.py writes them into a
temporary folder); tests/cases/garbled.dat is a small hand-written bad file.
The script is run as the sign-off tool runs it, with this python3.
"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
FFT = ROOT / "tools" / "fft.py"
CASES = Path(__file__).resolve().parent / "cases"


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fft = _load("fft", FFT)
make_cases = _load("make_cases", CASES / "make_cases.py")


def run(*args, cwd=None, env=None):
    """Run tools/fft.py; return (status, stdout, stderr)."""
    p = subprocess.run(
        [sys.executable, str(FFT), *map(str, args)],
        capture_output=True, text=True, cwd=cwd, env=env, timeout=120,
    )
    return p.returncode, p.stdout, p.stderr


def figures(stdout):
    """Parse `name = number` lines into a dict, insisting on that form."""
    out = {}
    for line in stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, f"not a 'name = number' line: {line!r}"
        out[name] = float(value)
    return out


def assert_error(status, stdout, stderr, *words):
    """Exit 2, one clear line on stderr, no figure on stdout."""
    assert status == 2, (status, stdout, stderr)
    assert stdout == ""
    lines = stderr.strip().splitlines()
    assert len(lines) == 1, stderr
    assert lines[0].startswith("fft.py: error:"), stderr
    for w in words:
        assert w in lines[0], stderr


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return make_cases.write_cases(tmp_path_factory.mktemp("fft_cases"))


@pytest.fixture(scope="module")
def record():
    return make_cases.held_record()


# a. A held record: staircase of the 476.5625 MHz tone with HD3 -56 dBc and
#    HD2 -70 dBc, 25 ps clock edges, non-uniform steps, 10 ns of settling.
def test_held_record_recovers_hd3_and_hd2(cases):
    status, out, err = run(cases["held"])
    assert status == 0, err
    f = figures(out)
    assert list(f) == ["hd3_dbc", "hd2_dbc", "thd_db", "sfdr_db", "sndr_db", "fund_vpk"]
    assert f["hd3_dbc"] == pytest.approx(make_cases.HD3_DBC, abs=0.1)
    assert f["hd2_dbc"] == pytest.approx(make_cases.HD2_DBC, abs=0.1)
    thd = 10 * np.log10(10 ** (make_cases.HD2_DBC / 10) + 10 ** (make_cases.HD3_DBC / 10))
    assert f["thd_db"] == pytest.approx(thd, abs=0.1)
    assert f["sfdr_db"] == pytest.approx(-make_cases.HD3_DBC, abs=0.1)
    assert f["sndr_db"] == pytest.approx(-thd, abs=0.1)
    assert f["fund_vpk"] == pytest.approx(make_cases.AMP, rel=1e-4)


# b. A swapped clock edge: the same record with the clock inverted, so the
#    instants fall in track.  The hold check must catch it and exit non-zero
#    with the 'samples are not held ... (clock edge swapped?)' error.
def test_swapped_clock_is_not_held(cases):
    status, out, err = run(cases["swapped"])
    assert status != 0
    assert_error(status, out, err, "samples are not held", "(clock edge swapped?)")


# c. The hand-written garbled file: exit 2, a clear error, no figure.
def test_garbled_file(tmp_path):
    status, out, err = run(CASES / "garbled.dat")
    assert_error(status, out, err, "garbled.dat:3", "non-numeric")


def test_samples_taken_50ps_before_track_edge():
    # With a droop, the held value depends on where in the hold it is read:
    # the samples must equal x(t_hold) (1 - droop * 450 ps).
    t, vout, vclk = make_cases.held_record(droop=2e7)
    got = fft.held_samples(t, vout, vclk, settle=10.2e-9, n=128, before=50e-12)
    want = make_cases.expected_samples(settle=10.2e-9, droop=2e7)
    assert np.max(np.abs(got - want)) < 1e-9


def test_three_column_form_and_prefix(cases):
    status, out, err = run(cases["held3"], "--prefix", "hi_")
    assert status == 0, err
    f = figures(out)
    assert set(f) == {"hi_" + k for k in fft.FIGURES}
    assert f["hi_hd3_dbc"] == pytest.approx(make_cases.HD3_DBC, abs=0.1)


def test_default_path_is_signoff_dir(cases, tmp_path):
    run_dir = Path(cases["held"]).parent
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    status, out, err = run(env=env, cwd=run_dir)
    assert_error(status, out, err, str(tmp_path / "hd3.dat"), "no such file")
    (tmp_path / "hd3.dat").write_text(Path(cases["held"]).read_text())
    status, out, err = run(env=env)
    assert status == 0, err
    assert figures(out)["hd3_dbc"] == pytest.approx(make_cases.HD3_DBC, abs=0.1)


def test_vector_name_header_is_skipped(record, tmp_path):
    path = tmp_path / "hd3.dat"
    make_cases.write_wrdata(path, *record)
    path.write_text("time v(outp)-v(outn) time v(clkp)-v(clkn)\n" + path.read_text())
    status, out, err = run(path)
    assert status == 0, err
    assert figures(out)["hd3_dbc"] == pytest.approx(make_cases.HD3_DBC, abs=0.1)


def _short(record, stop):
    t, vout, vclk = record
    keep = t <= stop
    return t[keep], vout[keep].copy(), vclk[keep].copy()


@pytest.mark.parametrize(
    "name, words",
    [
        ("missing", ["no such file"]),
        ("empty", ["no data"]),
        ("two_columns", ["2 columns"]),
        ("ragged", ["3 columns, expected 4"]),
        ("backwards", ["not strictly increasing"]),
        ("time_columns_differ", ["time columns differ"]),
        ("nan", ["NaN"]),
        ("too_short", ["too short", "need 128"]),
        ("no_clock", ["never crosses zero"]),
        ("spice_suffix", ["non-numeric"]),
    ],
)
def test_bad_records(name, words, record, tmp_path):
    path = tmp_path / f"{name}.dat"
    t, vout, vclk = _short(record, 3e-9)
    if name == "missing":
        pass
    elif name == "empty":
        path.write_text("\n")
    elif name == "two_columns":
        np.savetxt(path, np.column_stack((t, vout)))
    elif name == "ragged":
        make_cases.write_wrdata(path, t, vout, vclk)
        lines = path.read_text().splitlines()
        lines[40] = " ".join(lines[40].split()[:3])
        path.write_text("\n".join(lines) + "\n")
    elif name == "backwards":
        t = t.copy()
        t[50], t[51] = t[51], t[50]
        make_cases.write_wrdata(path, t, vout, vclk)
    elif name == "time_columns_differ":
        np.savetxt(path, np.column_stack((t, vout, t * 1.01, vclk)))
    elif name == "nan":
        vout[60] = np.nan
        make_cases.write_wrdata(path, t, vout, vclk)
    elif name == "too_short":
        make_cases.write_wrdata(path, *_short(record, 100e-9))
    elif name == "no_clock":
        make_cases.write_wrdata(path, t, vout, np.abs(vclk) + 0.1)
    elif name == "spice_suffix":
        path.write_text("0 0 0 0.3\n1p 0.1 1p 0.3\n")
    status, out, err = run(path)
    assert_error(status, out, err, *words)


def test_harmonic_bins_fold():
    assert fft.harmonic_bin(3, 61, 128) == 55
    assert fft.harmonic_bin(2, 61, 128) == 6
    assert [fft.harmonic_bin(h, 61, 128) for h in range(4, 10)] == [12, 49, 18, 43, 24, 37]

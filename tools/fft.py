#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

PROG = "fft.py"
# hold check: the held output moves under 5 % of its rms over the 150 ps that
# end 50 ps before each instant, ahead of the adc gate's own turn-off kick;
# feedthrough at -30 dB moves it 1.4 % (Design failures, F3), a swapped clock edge 45 %
LOOKBACK = 150e-12
GUARD = 50e-12
HOLD_TOL = 0.05
HARMONICS = range(2, 10)
FLOOR = 1e-30
FIGURES = ("hd3_dbc", "hd2_dbc", "thd_db", "sfdr_db", "sndr_db", "fund_vpk")


class RecordError(Exception):
    pass


class NotHeldError(RecordError):
    pass


def read_record(path):
    """Read a wrdata file; return (t, vout, vclk) as float arrays."""
    try:
        with open(path, "r", encoding="ascii", errors="replace") as f:
            lines = f.readlines()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except OSError as e:
        raise RecordError(f"{path}: cannot read ({e.strerror or e})") from None

    rows = []
    width = None
    header = False
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            if not rows and not header and not any(_is_number(x) for x in tokens):
                header = True  # `set wr_vecnames`: one line of vector names
                continue
            raise RecordError(f"{path}:{number}: non-numeric token in '{line.strip()[:60]}'") from None
        if width is None:
            width = len(values)
            if width not in (3, 4):
                raise RecordError(
                    f"{path}:{number}: {width} columns, expected 4 (t vout t vclk) or 3 (t vout vclk)"
                )
        elif len(values) != width:
            raise RecordError(f"{path}:{number}: {len(values)} columns, expected {width}")
        rows.append((number, values))

    if not rows:
        raise RecordError(f"{path}: no data")

    numbers = [r[0] for r in rows]
    data = np.array([r[1] for r in rows], dtype=float)
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise RecordError(f"{path}:{numbers[int(np.argmax(bad))]}: NaN or infinite value")

    if width == 4:
        t, vout, t2, vclk = data.T
        scale = max(float(np.max(np.abs(t))), 1e-300)
        off = np.abs(t - t2) > 1e-9 * scale
        if off.any():
            raise RecordError(
                f"{path}:{numbers[int(np.argmax(off))]}: the two time columns differ"
            )
    else:
        t, vout, vclk = data.T

    step = np.diff(t)
    back = step <= 0
    if back.any():
        raise RecordError(
            f"{path}:{numbers[int(np.argmax(back)) + 1]}: time is not strictly increasing"
        )
    return t, vout, vclk


def _is_number(token):
    try:
        float(token)
        return True
    except ValueError:
        return False


def track_edges(t, vclk):
    """Rising zero crossings of vclk (hold -> track), linearly interpolated."""
    i = np.nonzero((vclk[:-1] < 0) & (vclk[1:] >= 0))[0]
    return t[i] - vclk[i] * (t[i + 1] - t[i]) / (vclk[i + 1] - vclk[i])


def held_samples(t, vout, vclk, settle, n, before, lookback=LOOKBACK, hold_tol=HOLD_TOL,
                 guard=GUARD):
    """The n held samples: vout at (track edge - before), first n edges after settle."""
    t = np.asarray(t, dtype=float)
    vout = np.asarray(vout, dtype=float)
    vclk = np.asarray(vclk, dtype=float)
    if not np.all(np.isfinite(vclk)) or not np.all(np.isfinite(vout)):
        raise RecordError("NaN or infinite value in the record")
    if t.size < 2:
        raise RecordError("record has fewer than two time points")
    if not ((vclk > 0).any() and (vclk < 0).any()):
        raise RecordError(
            f"clock never crosses zero (v(clkp)-v(clkn) spans {vclk.min():.4g} .. {vclk.max():.4g} V)"
        )

    edges = track_edges(t, vclk)
    if edges.size == 0:
        raise RecordError("clock has no rising zero crossing (no track edge)")
    edges = edges[edges > settle]
    if edges.size < n:
        raise RecordError(
            f"record too short: {edges.size} track edges after settle = {settle:g} s, need {n}"
            f" (record ends at {t[-1]:g} s)"
        )
    instants = edges[:n] - before
    if instants[0] - guard - lookback < t[0]:
        raise RecordError(
            f"first sampling instant {instants[0]:g} s is too close to the record start {t[0]:g} s"
        )

    samples = np.interp(instants, t, vout)
    late = np.interp(instants - guard, t, vout)
    earlier = np.interp(instants - guard - lookback, t, vout)
    moved = math.sqrt(np.mean((late - earlier) ** 2))
    size = math.sqrt(np.mean((samples - samples.mean()) ** 2))
    if moved > hold_tol * size:
        raise NotHeldError(
            f"samples are not held: vout moves {moved:.4g} V rms over the {lookback * 1e12:g} ps"
            f" ending {guard * 1e12:g} ps before each instant, over {hold_tol:.0%} of the samples'"
            f" {size:.4g} V rms"
            " (clock edge swapped?)"
        )
    return samples


def harmonic_bin(h, cycles, n):
    """Bin of harmonic h of a tone at bin `cycles`, folded into 0..n/2."""
    b = (h * cycles) % n
    return n - b if b > n // 2 else b


def spectrum_figures(samples, cycles):
    """Harmonic figures of a coherent record; dict in the printing order."""
    x = np.asarray(samples, dtype=float)
    n = x.size
    if n < 8:
        raise RecordError(f"{n} samples are too few for a spectrum")
    if not 0 < cycles < n / 2:
        raise RecordError(f"cycles = {cycles} must lie between 0 and n/2 = {n // 2}")
    if math.gcd(cycles, n) != 1:
        raise RecordError(f"cycles = {cycles} and n = {n} share a factor: not a coherent record")

    X = np.fft.rfft(x)
    p = 2.0 * np.abs(X) ** 2 / n**2
    if n % 2 == 0:
        p[-1] /= 2.0  # the Nyquist bin has no mirror image
    fund = p[cycles]
    if not fund > 0:
        raise RecordError("no signal at the fundamental bin")

    def db(ratio):
        return 10.0 * math.log10(max(ratio, FLOOR))

    harm = {h: harmonic_bin(h, cycles, n) for h in HARMONICS}
    thd_bins = {b for b in harm.values() if b not in (0, cycles)}
    others = np.ones(p.size, dtype=bool)
    others[0] = False
    others[cycles] = False
    return {
        "hd3_dbc": db(p[harm[3]] / fund),
        "hd2_dbc": db(p[harm[2]] / fund),
        "thd_db": db(sum(p[b] for b in thd_bins) / fund),
        "sfdr_db": -db(p[others].max() / fund),
        "sndr_db": -db(p[others].sum() / fund),
        "fund_vpk": math.sqrt(2.0 * fund),
    }


def format_figures(figures, prefix=""):
    """The printed lines, `name = number`, dB to 1 mdB and volts to 1 uV."""
    lines = []
    for name in FIGURES:
        fmt = "{:.6f}" if name == "fund_vpk" else "{:.3f}"
        lines.append(f"{prefix}{name} = " + fmt.format(figures[name]))
    return lines


def default_path():
    run = os.environ.get("SIGNOFF_DIR")
    return os.path.join(run, "hd3.dat") if run else "hd3.dat"


def main(argv=None):
    ap = argparse.ArgumentParser(prog=PROG, description="Held-output FFT of the hold-mode HD3 bench.")
    ap.add_argument("file", nargs="?", help="wrdata record (default $SIGNOFF_DIR/hd3.dat, else ./hd3.dat)")
    ap.add_argument("--settle", type=float, default=10e-9, help="s of settling to skip (10e-9)")
    ap.add_argument("--n", type=int, default=128, help="samples (128)")
    ap.add_argument("--cycles", type=int, default=61, help="input periods in the record (61)")
    ap.add_argument("--before", type=float, default=50e-12, help="gate turn-off ahead of the track edge, s (50e-12)")
    ap.add_argument("--hold-tol", type=float, default=HOLD_TOL, help="hold check limit, rms ratio (0.05)")
    ap.add_argument("--prefix", default="", help="prefix for the figure names")
    args = ap.parse_args(argv)

    path = args.file or default_path()
    try:
        if args.n < 8:
            raise RecordError(f"--n {args.n}: need at least 8 samples")
        t, vout, vclk = read_record(path)
        samples = held_samples(t, vout, vclk, args.settle, args.n, args.before, hold_tol=args.hold_tol)
        figures = spectrum_figures(samples, args.cycles)
    except RecordError as e:
        print(f"{PROG}: error: {e}", file=sys.stderr)
        return 2
    print("\n".join(format_figures(figures, args.prefix)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

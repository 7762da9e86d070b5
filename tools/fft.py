#!/usr/bin/env python3
"""Held-output FFT of the hold-mode HD3 bench.

The bench writes, with ngspice `wrdata`, the differential output and the
differential clock of one transient run.  This script takes one held sample
per clock period, where the ADC's sampling gate opens, and reports the
harmonic figures of a coherent 128-point record.

Record (whitespace text, default hd3.dat):
    t  vout  t  vclk      ngspice wrdata, one "time value" pair per vector
    t  vout  vclk         the same with `set wr_singlescale`
A first line of vector names (`set wr_vecnames`) is skipped.

Clock: track while vclk > 0, hold while vclk < 0.  A track edge is a rising
zero crossing of vclk, located by linear interpolation.  The ADC's gate turns
off `before` (50 ps) ahead of each track edge; the held sample is vout,
linearly interpolated, at that instant:

    t_k = t_edge,k - before,      x_k = vout(t_k),   k = 0 .. n-1

taking the first n track edges later than `settle`.

Hold check: the output must be flat in the hold phase before it is sampled.
The span checked ends 50 ps ahead of the instant, before the ADC gate's own
turn-off edge (which kicks the output at the instant itself).  With
d_k = vout(t_k - 50 ps) - vout(t_k - 200 ps) (inside the 500 ps hold phase,
after the gate's turn-on kick has settled),

    rms(d) <= hold_tol * rms(x - mean(x)),    hold_tol = 5 %

else the samples were taken in track, which is what a swapped clock edge does
(about 45 % at 476.5625 MHz). The limit leaves room for hold-mode feedthrough
at the specification's -30 dB (1.4 % over 150 ps) and for droop.

Spectrum: rectangular window (coherent sampling: `cycles` whole periods in n
samples, cycles and n coprime), one-sided power per bin

    X = rfft(x),   P_k = 2 |X_k|^2 / n^2   (P_{n/2} = |X_{n/2}|^2 / n^2)

Harmonic h lies at bin (h * cycles) mod n, folded into 0..n/2.  DC is left
out of every figure.

    hd2_dbc, hd3_dbc  10 log10(P_h / P_fund)
    thd_db            10 log10(sum of P_h, h = 2..9 / P_fund)
    sfdr_db           10 log10(P_fund / largest other bin)
    sndr_db           10 log10(P_fund / sum of all other bins)
    fund_vpk          sqrt(2 P_fund), peak differential volts

Usage: python3 tools/fft.py [FILE] [--settle 10e-9] [--n 128] [--cycles 61]
                            [--before 50e-12] [--prefix ""] [--hold-tol 0.05]
Errors go to stderr as one line beginning "fft.py: error:", exit status 2,
and no figure is printed.
"""

import argparse
import math
import os
import sys

import numpy as np

PROG = "fft.py"
LOOKBACK = 150e-12  # hold check: the span over which the held output must stay flat
GUARD = 50e-12  # hold check: the span ends this long before the instant, ahead of the gate's edge
HOLD_TOL = 0.05  # hold check: allowed rms(d) over the samples' rms
HARMONICS = range(2, 10)  # THD sums harmonics 2..9
FLOOR = 1e-30  # power ratios are floored here (-300 dB), never log10(0)
FIGURES = ("hd3_dbc", "hd2_dbc", "thd_db", "sfdr_db", "sndr_db", "fund_vpk")


class RecordError(Exception):
    """The record cannot give a held spectrum; the message says why."""


class NotHeldError(RecordError):
    """The samples move where they should be held."""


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

#!/usr/bin/env python3
"""Synthetic held records for tests/test_fft.py, in ngspice wrdata form.

The record is what an ideal track-and-hold gives on the hold-mode HD3 bench:

    clock     1 GHz, 50 % duty, +/-CLK_V differential, linear 25 ps edges,
              track first: vclk > 0 for 0 < t < 0.5 ns, hold edge (falling
              zero crossing) at k + 0.5 ns, track edge (rising) at k + 1 ns
    input     x(t) = A [cos(w t) + a2 cos(2 w t + p2) + a3 cos(3 w t + p3)],
              f = 61/128 GHz = 476.5625 MHz, A = 0.4 V (0.8 Vppd)
    output    track: vout = x(t); hold: vout = x(t_h) (1 - droop (t - t_h)),
              t_h the hold edge; for t < STARTUP the output is an unheld
              wiggle that the FFT's settle time must skip
    time      non-uniform steps, 1 .. 20 ps at random, plus every clock corner

So held sample k (gate off 50 ps before track edge k) is
x(t_h,k) (1 - droop * 450 ps), and its HD2 and HD3 are a2 and a3 exactly.

Run as a script to write the records into a folder:
    python3 tests/cases/make_cases.py OUTDIR
"""

import math
import os
import sys

import numpy as np

PERIOD = 1e-9  # 1 GS/s
EDGE = 25e-12  # clock transition time, full swing
CLK_V = 0.3  # differential clock amplitude, V
FIN = 61 / 128 / PERIOD  # 476.5625 MHz, coherent: 61 cycles in 128 samples
AMP = 0.4  # V peak differential, 0.8 Vppd
HD2_DBC = -70.0
HD3_DBC = -56.0
STARTUP = 5e-9  # unheld start-up wiggle ends here, well before the 10 ns settle


def clock(t):
    """Trapezoid clock, +CLK_V in track; zero crossings at k*T (rise), k*T + T/2 (fall)."""
    ph = np.mod(t, PERIOD)
    v = np.full_like(t, CLK_V)
    half = EDGE / 2
    fall = np.abs(ph - PERIOD / 2) < half
    v[fall] = -CLK_V * (ph[fall] - PERIOD / 2) / half
    v[(ph >= PERIOD / 2 + half) & (ph <= PERIOD - half)] = -CLK_V
    rise = ph > PERIOD - half
    v[rise] = CLK_V * (ph[rise] - PERIOD) / half
    low = ph < half  # rising edge wraps past k*T (except at t = 0: start in track)
    v[low & (t >= PERIOD / 2)] = CLK_V * ph[low & (t >= PERIOD / 2)] / half
    return v


def tone(t, hd2_dbc=HD2_DBC, hd3_dbc=HD3_DBC):
    w = 2 * math.pi * FIN
    a2 = 10 ** (hd2_dbc / 20)
    a3 = 10 ** (hd3_dbc / 20)
    return AMP * (np.cos(w * t) + a2 * np.cos(2 * w * t + 0.7) + a3 * np.cos(3 * w * t - 1.1))


def time_grid(stop, seed=1):
    """ngspice-like non-uniform steps, with every clock corner as a breakpoint."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 20e-12, size=int(stop / 1e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    k = np.arange(0, int(stop / PERIOD) + 1) * PERIOD
    corners = np.concatenate([k + d for d in (-EDGE / 2, EDGE / 2, PERIOD / 2 - EDGE / 2, PERIOD / 2 + EDGE / 2)])
    corners = corners[(corners > 0) & (corners < stop)]
    t = np.unique(np.concatenate((t, corners, [stop])))
    return t[np.concatenate(([True], np.diff(t) > 1e-16))]


def held_record(stop=140e-9, droop=0.0, hd2_dbc=HD2_DBC, hd3_dbc=HD3_DBC, seed=1):
    """(t, vout, vclk) of an ideal track-and-hold; droop in 1/s, relative."""
    t = time_grid(stop, seed)
    vclk = clock(t)
    ph = np.mod(t, PERIOD)
    hold = ph >= PERIOD / 2  # the ideal switch opens at the falling zero crossing
    t_h = np.floor(t / PERIOD) * PERIOD + PERIOD / 2
    vout = tone(t, hd2_dbc, hd3_dbc)
    vout[hold] = tone(t_h[hold], hd2_dbc, hd3_dbc) * (1 - droop * (t[hold] - t_h[hold]))
    start = t < STARTUP
    vout[start] = 0.3 * np.sin(2 * math.pi * 3.1e9 * t[start]) * (1 - t[start] / STARTUP)
    return t, vout, vclk


def expected_samples(n=128, settle=10e-9, before=50e-12, droop=0.0):
    """The held samples the FFT should take from held_record(droop=droop)."""
    edges = (np.floor(settle / PERIOD) + 1 + np.arange(n)) * PERIOD
    t_h = edges - PERIOD / 2
    return tone(t_h) * (1 - droop * (edges - before - t_h))


def write_wrdata(path, t, vout, vclk, columns=4):
    """ngspice wrdata layout: 't v' per vector (4 columns) or single scale (3)."""
    if columns == 4:
        data = np.column_stack((t, vout, t, vclk))
    else:
        data = np.column_stack((t, vout, vclk))
    np.savetxt(path, data, fmt="% .12e", delimiter="  ")
    return path


def write_cases(outdir):
    """Write the standard records; return {name: path}."""
    os.makedirs(outdir, exist_ok=True)
    t, vout, vclk = held_record()
    cases = {
        "held": write_wrdata(os.path.join(outdir, "held.dat"), t, vout, vclk),
        "held3": write_wrdata(os.path.join(outdir, "held3.dat"), t, vout, vclk, columns=3),
        "swapped": write_wrdata(os.path.join(outdir, "swapped.dat"), t, vout, -vclk),
    }
    return cases


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py OUTDIR")
    for name, path in write_cases(sys.argv[1]).items():
        print(f"{name}: {path}")

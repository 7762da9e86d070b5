#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402
from wrdata import read_record  # noqa: E402

PROG = "ft_fit.py"

FIN = 61e9 / 128
T0 = 11.5e-9
T1 = T0 + 8 / FIN


def fail(msg):
    wrdata.fail(PROG, msg)


# sine at fin plus a cubic in time for droop and settling, over 8 input cycles
def fin_amplitude(t, v):
    grid = np.linspace(T0, T1, 4001)
    y = np.interp(grid, t, v)
    x = (grid - (T0 + T1) / 2) / ((T1 - T0) / 2)
    w = 2 * np.pi * FIN
    a = np.column_stack([np.cos(w * grid), np.sin(w * grid),
                         np.ones_like(x), x, x ** 2, x ** 3])
    c, *_ = np.linalg.lstsq(a, y, rcond=None)
    return float(np.hypot(c[0], c[1]))


def main():
    d = read_record(PROG, "ft.dat", 4, "t, hold, t, track")
    t = d[:, 0]
    if t[0] > T0 or t[-1] < T1:
        fail(f"ft.dat does not cover {T0:.3g}..{T1:.3g} s")
    hold = fin_amplitude(t, d[:, 1])
    track = fin_amplitude(t, d[:, 3])
    if track <= 0:
        fail("no fin component in track")
    print(f"ft_hold_mv = {1e3 * hold:.5f}")
    print(f"ft_track_mv = {1e3 * track:.3f}")
    print(f"ft_db = {20 * np.log10(max(hold, 1e-12) / track):.3f}")


if __name__ == "__main__":
    main()

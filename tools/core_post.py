#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402
from wrdata import read_record  # noqa: E402

from fft import spectrum_figures  # noqa: E402

PROG = "core_post.py"

# 128 coherent samples of 61 cycles, every 1 ns from 10 ns
N, CYCLES, SETTLE, TS = 128, 61, 10e-9, 1e-9


def fail(msg):
    wrdata.fail(PROG, msg)


def main():
    d = read_record(PROG, "core.dat", 4, "t, full, t, half")
    t = d[:, 0]
    grid = SETTLE + TS * np.arange(N)
    if t[0] > grid[0] or t[-1] < grid[-1]:
        fail("core.dat does not cover the record")
    full = spectrum_figures(np.interp(grid, t, d[:, 1]), CYCLES)
    half = spectrum_figures(np.interp(grid, t, d[:, 3]), CYCLES)
    print(f"core_hd3_fs_dbc = {full['hd3_dbc']:.3f}")
    print(f"core_hd3_half_dbc = {half['hd3_dbc']:.3f}")
    print(f"core_hd3_delta_db = {half['hd3_dbc'] - full['hd3_dbc']:.3f}")
    print(f"core_gain = {full['fund_vpk'] / 0.4:.4f}")


if __name__ == "__main__":
    main()

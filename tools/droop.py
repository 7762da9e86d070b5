#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402
from wrdata import read_record  # noqa: E402

PROG = "droop.py"


def fail(msg):
    wrdata.fail(PROG, msg)


def phase_droop(t, v, k):
    t0, t1 = (k + 0.53) * 1e-9, (k + 1.0) * 1e-9
    if t[0] > t0 or t[-1] < t1:
        fail(f"record does not cover the hold phase at {k + 0.5} ns")
    grid = np.linspace(t0, t1, 471)
    vv = np.interp(grid, t, v)
    return float(np.max(np.abs(vv - vv[0])))


def main():
    d = read_record(PROG, "droop.dat", 2, "time, v(hp)-v(hn)")
    t, v = d[:, 0], d[:, 1]
    pos = [phase_droop(t, v, k) for k in range(10, 15)]
    neg = [phase_droop(t, v, k) for k in range(25, 30)]
    print(f"droop_pos_mv = {1e3 * max(pos):.4f}")
    print(f"droop_neg_mv = {1e3 * max(neg):.4f}")
    print(f"droop_mv = {1e3 * max(pos + neg):.4f}")


if __name__ == "__main__":
    main()

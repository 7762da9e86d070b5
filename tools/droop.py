#!/usr/bin/env python3
"""Post of the droop bench: the largest change of the held differential
value on the hold capacitors over a hold phase.

Reads droop.dat (ngspice wrdata: time, v(hp)-v(hn)) in $SIGNOFF_DIR (or the
folder given). For each hold phase k + 0.5 ns .. k + 1 ns with k in 10..14
(input +full scale) and 25..29 (input -full scale), the droop is
max |v(t) - v(k + 0.53 ns)| over t in [k + 0.53 ns, k + 1.0 ns], 30 ps after
the hold edge to the next track edge. Prints droop_mv (the largest of the
ten), droop_pos_mv and droop_neg_mv.
"""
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

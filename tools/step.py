#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402
from fft import track_edges  # noqa: E402

PROG = "step.py"
# step instants of benches/step.sp, to +full scale and back
STEPS = (("up", 20.05e-9), ("down", 61.05e-9))
# the adc gate turns off this long before each track edge
BEFORE = 50e-12
# settled value: mean of these held samples after the step
SETTLED = range(36, 42)
LSB = 2.0 ** -10


def fail(msg):
    wrdata.fail(PROG, msg)


def held(t, v, edges, start):
    after = edges[edges > start]
    if after.size < SETTLED[-1]:
        fail(f"record ends {after.size} track edges after the step at {start:g} s, need {SETTLED[-1]}")
    return np.interp(after[:SETTLED[-1]] - BEFORE, t, v)


def main():
    d = wrdata.read_record(PROG, "step.dat", 4, "time, outp - outn, time, clkp - clkn")
    t, v, clock = d[:, 0], d[:, 1], d[:, 3]
    edges = track_edges(t, clock)
    runs = {name: held(t, v, edges, start) for name, start in STEPS}
    settled = {name: np.mean(x[SETTLED[0] - 1:]) for name, x in runs.items()}
    span = settled["up"] - settled["down"]
    if span < 0.4:
        fail(f"full-scale span {span:.4f} V: the steps did not reach the output")
    lsb = span * LSB
    figures = {}
    for name, x in runs.items():
        spread = np.ptp(x[SETTLED[0] - 1:])
        figures[f"step_{name}_first_lsb"] = abs(x[0] - settled[name]) / lsb
        figures[f"step_{name}_fourth_lsb"] = abs(x[3] - settled[name]) / lsb
        figures[f"step_{name}_settled_spread_lsb"] = spread / lsb
    figures["first_lsb"] = max(figures["step_up_first_lsb"], figures["step_down_first_lsb"])
    figures["fourth_lsb"] = max(figures["step_up_fourth_lsb"], figures["step_down_fourth_lsb"])
    figures["span_v"] = span
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()

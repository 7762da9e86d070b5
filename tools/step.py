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
    split = wrdata.read_record(PROG, "step_split.dat", 4, "time, hp - hn, time, rlp - rln")
    if split.shape[0] != d.shape[0] or not np.allclose(split[:, 0], t):
        fail("step_split.dat: its time column differs from step.dat's")
    hold, load = split[:, 1], split[:, 3]
    edges = track_edges(t, clock)
    # held samples and settled values at the three levels
    samples = {(level, name): held(t, w, edges, start)
               for level, w in (("out", v), ("hold", hold), ("load", load)) for name, start in STEPS}
    level_settled = {key: np.mean(x[SETTLED[0] - 1:]) for key, x in samples.items()}
    first = {key: (x[0] - level_settled[key], level_settled[key]) for key, x in samples.items()}
    runs = {name: samples["out", name] for name, _ in STEPS}
    settled = {name: level_settled["out", name] for name, _ in STEPS}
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
    # split as in Design failures, F35, in mV
    def gain(a, b):
        return (first[a, "up"][1] - first[a, "down"][1]) / (first[b, "up"][1] - first[b, "down"][1])
    outbuf_gain = gain("out", "hold")
    follower_gain = gain("hold", "load")
    for name, _ in STEPS:
        load_error = first["load", name][0]
        followers = first["hold", name][0] - follower_gain * load_error
        outbuf = first["out", name][0] - outbuf_gain * first["hold", name][0]
        figures[f"step_{name}_load_mv"] = 1e3 * load_error
        figures[f"step_{name}_followers_mv"] = 1e3 * followers
        figures[f"step_{name}_hold_at_out_mv"] = 1e3 * outbuf_gain * first["hold", name][0]
        figures[f"step_{name}_outbuf_mv"] = 1e3 * outbuf
        figures[f"step_{name}_out_mv"] = 1e3 * first["out", name][0]
    figures["outbuf_gain"] = outbuf_gain
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()

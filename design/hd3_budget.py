#!/usr/bin/env python3
"""The HD3 budget: each stage's HD3 as a signed, complex figure, summed
against the architecture's split (finding R9 of the design review).

    python3 design/hd3_budget.py [--corner typ]

Stages and the nodes between them (the whole circuit, cells/tha_top.spice
with its leaf cells, the specification's sources and ADC load):

    input buffer   v(inp, inn)        -> v(rlp, rln)   (RL nodes; the input
                                                        tail's bounce included)
    SEF in track   v(rlp, rln)        -> v(hp, hn)
    output stage   v(hp, hn)          -> v(outp, outn) (ADC gate off)
    sampling, settling and kickback: the held samples of the clocked run
                   against the track-mode output chain

At each node the first and third harmonics are fitted (least squares over
whole input periods after settling, DC and harmonics 1 to 7). For a stage
from x to y the complex HD3 is the output's third harmonic against the
fundamental cubed, normalised so that a memoryless y = a1 x + a3 x^3 gives
the real (a3 / a1)(A^2 / 4) with its sign:

    h(y) = Y3 |Y1|^2 / Y1^3,      h_stage = h(y) - h(x) (G3/G1 taken as 1)

The stage figures add as complex numbers. The held samples of the clocked
run (the same fit on 40 held samples, exact for a periodic steady state)
give the hold-mode total; the sampling term is that total less the track-mode
chain, so the stages sum to the held figure by construction, and what the
split shows is each stage against its allocation. alpha1 is |Y1 / X1|; alpha3 follows as
4 h a1 / A^2 with A the stage's input amplitude.

Writes design/hd3_budget.csv (generated; first line says so) and prints the
split with the architecture's allocation beside each stage.
"""
import argparse
import cmath
import math
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import CORNERS, kit_files, ngspice_version, run_deck  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CSV = os.path.join(HERE, "hd3_budget.csv")
FIN = 61e9 / 128
# the architecture's allocation at the worst corner (Budgets, HD3), dBc
ALLOCATION = {"input buffer": -64, "SEF in track": -72, "output stage": -70,
              "sampling and kickback": -72}
LEAVES = ["tha_core", "tha_clkbuf", "tha_outbuf", "tha_bias"]


def deck(clocked):
    inc = [f".include {ROOT}/cells/{c}.spice" for c in LEAVES]
    b = f"{ROOT}/benches"
    if clocked:
        drive = [f".include {b}/conditions.spice", f".include {b}/clock.spice"]
        stop, saves = "51n", "v(outp) v(outn) v(clkp) v(clkn)"
    else:
        drive = ["V1 vcc 0 {vdd}", "Iref vcc iref 100u",
                 "Xdut vcc 0 inp inn clkp clkn iref outp outn tha_top",
                 "Xadc vcc 0 outp outn 0 vcc adc_load",
                 "Rsp sp inp 50", "Rsn sn inn 50",
                 "Vcp clkp 0 {vdd-0.6}", "Vcn clkn 0 {vdd-0.9}"]
        stop = "31n"
        saves = ("v(inp) v(inn) v(xdut.xcore.rlp) v(xdut.xcore.rln) v(xdut.hp) v(xdut.hn) "
                 "v(outp) v(outn)")
    return "\n".join([
        "hd3 budget run",
        ".include header.spice", *inc,
        f".include {ROOT}/cells/tha_top.spice",
        f".include {b}/adc_load.spice",
        *drive,
        ".param vcm={vdd-1.25} amp=0.4 fin={61e9/128}",
        "Vsp sp 0 dc {vcm} sin({vcm} {amp} {fin})",
        "Vsn sn 0 dc {vcm} sin({vcm} {-amp} {fin})",
        ".options method=gear reltol=1e-4 rshunt=1e12",
        ".control",
        f"save {saves}",
        f"tran 2p {stop} 0 2p",
        "wrdata run.dat " + " ".join(
            f"v({a})-v({c})" for a, c in
            ([("outp", "outn"), ("clkp", "clkn")] if clocked else
             [("inp", "inn"), ("xdut.xcore.rlp", "xdut.xcore.rln"), ("xdut.hp", "xdut.hn"),
              ("outp", "outn")])),
        ".endc", ".end", ""])


def harmonics(t, y):
    """Complex phasors Y1, Y3 of y(t) = Re(sum Yk e^{j k w t}) + DC, by least squares."""
    w = 2 * np.pi * FIN
    cols = [np.ones_like(t)]
    for k in range(1, 8):
        cols += [np.cos(k * w * t), np.sin(k * w * t)]
    c, *_ = np.linalg.lstsq(np.column_stack(cols), y, rcond=None)
    ph = {k: complex(c[2 * k - 1], -c[2 * k]) for k in range(1, 8)}
    return ph[1], ph[3]


def h3(y1, y3):
    return y3 * abs(y1) ** 2 / y1 ** 3


def db(z):
    return 20 * math.log10(max(abs(z), 1e-12))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    args = ap.parse_args()
    with tempfile.TemporaryDirectory() as rundir:
        kit_files(rundir, args.corner, "design/hd3_budget.py")
        run_deck(rundir, deck(clocked=False))
        tr = np.loadtxt(os.path.join(rundir, "run.dat"))
        run_deck(rundir, deck(clocked=True))
        ck = np.loadtxt(os.path.join(rundir, "run.dat"))
    # track-mode chain over whole periods after 10 ns
    t = tr[:, 0]
    sel = (t >= 10e-9) & (t <= 10e-9 + 40 / FIN)
    nodes = [harmonics(t[sel], tr[sel, 2 * i + 1]) for i in range(4)]
    names = ["input buffer", "SEF in track", "output stage"]
    stages = []
    for i, name in enumerate(names):
        (x1, x3), (y1, y3) = nodes[i], nodes[i + 1]
        hs = h3(y1, y3) - h3(x1, x3)
        a1 = abs(y1 / x1)
        a3 = 4 * hs.real * a1 / abs(x1) ** 2
        stages.append((name, hs, a1, a3))
    # held samples: 50 ps before each track edge, 40 periods from 10 ns
    tc, vout, vclk = ck[:, 0], ck[:, 1], ck[:, 3]
    tk = 10e-9 + np.arange(1, 41) * 1e-9 - 50e-12
    held = np.interp(tk, tc, vout)
    hy1, hy3 = harmonics(tk, held)
    total_held = h3(hy1, hy3)
    chain = h3(*nodes[3])
    hs = total_held - chain
    a1 = abs(hy1 / nodes[3][0])
    stages.append(("sampling and kickback", hs, a1, 4 * hs.real * a1 / abs(nodes[3][0]) ** 2))
    total = sum(s[1] for s in stages)
    with open(CSV, "w") as f:
        f.write(f"# generated by design/hd3_budget.py --corner {args.corner} ({ngspice_version()}, "
                f"IHP SG13G2, cells/tha_top.spice at full scale, 476.5625 MHz); do not edit\n")
        f.write("stage,hd3_re,hd3_im,hd3_dbc,hd3_deg,alpha1,alpha3,allocation_dbc\n")
        for name, hs, a1, a3 in stages:
            f.write(f"{name},{hs.real:.4e},{hs.imag:.4e},{db(hs):.2f},"
                    f"{math.degrees(cmath.phase(hs)):.1f},{a1:.4f},{a3:.4e},{ALLOCATION[name]}\n")
        f.write(f"sum,{total.real:.4e},{total.imag:.4e},{db(total):.2f},"
                f"{math.degrees(cmath.phase(total)):.1f},,,-60\n")
        f.write(f"held,{total_held.real:.4e},{total_held.imag:.4e},{db(total_held):.2f},"
                f"{math.degrees(cmath.phase(total_held)):.1f},,,-50\n")
    print(f"HD3 budget at {args.corner}, full scale, 476.5625 MHz (complex; angle from the cubic's own phase):")
    for name, hs, a1, a3 in stages:
        print(f"  {name:22s} {db(hs):7.1f} dBc at {math.degrees(cmath.phase(hs)):6.1f} deg  "
              f"(alpha1 {a1:.3f})   allocation {ALLOCATION[name]} dBc")
    print(f"  {'held samples (sum)':22s} {db(total):7.1f} dBc;  track-mode chain {db(chain):.1f} dBc")
    return 0


if __name__ == "__main__":
    sys.exit(main())

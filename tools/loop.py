#!/usr/bin/env python3
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROG = "loop.py"
CELL = "tha_outbuf"
# the loop is broken at the gates of the trim devices
TRIMS = ("xm1", "xm2")
# differential input of each copy: none and full scale
INPUTS = (("zero", 0.0), ("full", 0.4))


def fail(msg):
    print(f"{PROG}: error: {msg}", file=sys.stderr)
    sys.exit(2)


def subckt(text, name):
    lines, keep = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == name:
            keep = True
        if keep:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    fail(f"no subcircuit {name}")


def probed(lines):
    head = lines[0].split()
    out = [" ".join([".subckt", CELL + "_loop"] + head[2:] + ["vac=0", "iac=0"])]
    node = None
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].lower() in TRIMS:
            if node not in (None, words[2].lower()):
                fail(f"{TRIMS} do not share a gate")
            node = words[2].lower()
            words[2] = node + "_probe"
            line = " ".join(words)
        out.append(line)
    if node is None:
        fail(f"no {TRIMS} in {CELL}")
    # tian's probe: series voltage, then shunt current, each alone
    out += [f"vprobe {node}_probe {node} dc 0 ac {{vac}}",
            f"iprobe 0 {node}_probe dc 0 ac {{iac}}",
            lines[-1]]
    return out, node


def tops(text):
    lines = subckt(text, "tha_top")
    out = []
    for run in ("v", "i"):
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                words[1] = f"tha_top_{run}"
            elif words[-1].lower() == CELL:
                words[-1] = CELL + "_loop"
                words += ["vac=1", "iac=0"] if run == "v" else ["vac=0", "iac=1"]
            out.append(" ".join(words))
    return out


def deck(header, netlist, node):
    b = os.path.join(ROOT, "benches")
    out = [
        "beiholdstage loop: common-mode loop gain of the output buffer",
        f".include {header}",
        f".include {netlist}",
        ".include loopcells.spice",
        f".include {b}/adc_load.spice",
        ".param vcm={vdd-1.25}",
        "V1 vcc 0 {vdd}",
        "Vg g 0 0",
        "Vgb gb 0 {vdd}",
        "Vcp cp 0 {vdd-0.6}",
        "Vcn cn 0 {vdd-0.9}",
    ]
    saves = []
    for name, amp in INPUTS:
        for run in ("v", "i"):
            x = f"{run}{name}"
            out += [
                f"I{x} vcc iref{x} 100u",
                f"Vsp{x} sp{x} 0 {{vcm+{amp}}}",
                f"Vsn{x} sn{x} 0 {{vcm-{amp}}}",
                f"Rsp{x} sp{x} inp{x} 50",
                f"Rsn{x} sn{x} inn{x} 50",
                f"Rcp{x} cp clkp{x} 50",
                f"Rcn{x} cn clkn{x} 50",
                f"X{x} vcc 0 inp{x} inn{x} clkp{x} clkn{x} iref{x} outp{x} outn{x} tha_top_{run}",
                f"Xadc{x} vcc 0 outp{x} outn{x} g gb adc_load",
            ]
            saves += [f"v(x{x}.xob.{node})", f"v(x{x}.xob.{node}_probe)", f"i(v.x{x}.xob.vprobe)"]
    out += [".control", "save " + " ".join(saves), "ac dec 40 1e3 1e11"]
    cols = []
    for name, _ in INPUTS:
        a, bb = f"xv{name}.xob.{node}", f"xv{name}.xob.{node}_probe"
        out += [
            f"let tv{name} = -v({a})/v({bb})",
            f"let ir{name} = -i(v.xi{name}.xob.vprobe)",
            f"let r{name} = ir{name}/(ir{name} + 1)",
            f"let x{name} = (tv{name}*r{name} + 1)/(r{name} - 1)",
            f"let t{name} = x{name}/(1 + tv{name} - x{name})",
            f"let re{name} = real(t{name})",
            f"let im{name} = imag(t{name})",
        ]
        cols += [f"re{name}", f"im{name}"]
    out += ["wrdata loop.dat " + " ".join(cols), ".endc", ".end", ""]
    return "\n".join(out)


def margins(f, t):
    mag = np.abs(t)
    if mag[0] <= 1:
        fail("loop gain under one at the lowest frequency")
    below = np.nonzero(mag < 1)[0]
    if below.size == 0:
        fail("loop gain never falls to one")
    k = below[0]
    lf = np.log(f[k - 1:k + 1])
    lm = np.log(mag[k - 1:k + 1])
    fu = np.exp(np.interp(0.0, lm[::-1], lf[::-1]))
    phase = np.degrees(np.unwrap(np.angle(t)))
    pu = np.interp(np.log(fu), np.log(f), phase)
    return fu, 180.0 + pu, 20 * np.log10(mag[0])


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    header = os.environ.get("SIGNOFF_HEADER")
    run = os.environ.get("SIGNOFF_DIR", ".")
    if not netlist or not header:
        fail("SIGNOFF_NETLIST and SIGNOFF_HEADER must be set (run it as a sign-off command bench)")
    try:
        text = open(netlist).read()
        top = open(os.path.join(ROOT, "cells", "tha_top.spice")).read()
    except OSError as e:
        fail(f"cannot read a netlist: {e}")
    cell, node = probed(subckt(text, CELL))
    with open(os.path.join(run, "loopcells.spice"), "w") as f:
        f.write("\n".join(cell + tops(top)) + "\n")
    path = os.path.join(run, "loop.sp")
    with open(path, "w") as f:
        f.write(deck(header, netlist, node))
    log = os.path.join(run, "loop.log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=run, stdout=f, stderr=subprocess.STDOUT)
    text = open(log).read()
    if r.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses|no such|not available",
                                       text, re.M | re.I):
        fail(f"ngspice failed (exit {r.returncode}); see {log}")
    try:
        d = np.loadtxt(os.path.join(run, "loop.dat"), ndmin=2)
    except (OSError, ValueError) as e:
        fail(f"cannot read loop.dat: {e}")
    if d.shape[0] < 100 or d.shape[1] != 4 * len(INPUTS) or not np.all(np.isfinite(d)):
        fail("loop.dat is short or not finite")
    f = d[:, 0]
    worst = None
    for k, (name, _) in enumerate(INPUTS):
        fu, pm, dc = margins(f, d[:, 4 * k + 1] + 1j * d[:, 4 * k + 3])
        print(f"loop_{name}_ugf_mhz = {fu / 1e6:.2f}")
        print(f"loop_{name}_pm_deg = {pm:.2f}")
        print(f"loop_{name}_dc_db = {dc:.2f}")
        if worst is None or pm < worst[1]:
            worst = (fu, pm)
    print(f"ugf_mhz = {worst[0] / 1e6:.2f}")
    print(f"pm_deg = {worst[1]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

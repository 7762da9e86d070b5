#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from math import comb

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
PROG = "model/run.py"
FIN = 61e9 / 128
# amplitudes at the pins, V peak: 0.2 to 1.0 Vppd in track, three for the output stage
AMPS = (0.1, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5)
STAGE_AMPS = (0.2, 0.4, 0.5)
FULL, HALF = 0.4, 0.2
# the sweep's coherent points in 128 samples, 54.7 to 492.2 MHz
SWEEP = (7, 15, 23, 31, 39, 47, 55, 61, 63)
# unused bias lines of the output-stage run, at a fixed level with the sinks saturated
LINES = {"i_main": 1.0, "i_comp": 1.0, "i_swp": 1.2, "i_swn": 1.2}


NAMES = ("alpha1", "tau1", "alpha3", "alpha5", "alpha7", "tau3", "bandwidth", "droop", "feedthrough", "noise",
         "gain1", "gain3", "gain5", "kick1", "kick3")
RUNNING = []


def fail(msg):
    for proc in RUNNING:
        proc.kill()
    print(f"{PROG}: error: {msg}", file=sys.stderr)
    sys.exit(2)


def spice(run, name, lines):
    return finish(run, name, start(run, name, lines))


def start(run, name, lines):
    path = os.path.join(run, name + ".sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    with open(os.path.join(run, name + ".log"), "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", path], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    RUNNING.append(proc)
    return proc


def finish(run, name, proc):
    r = proc.wait()
    RUNNING.remove(proc)
    log = os.path.join(run, name + ".log")
    text = open(log).read()
    if r != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses|no such|not available",
                           text, re.M | re.I):
        fail(f"ngspice failed on {name} (exit {r}); see {log}")
    return text


def record(run, name, columns):
    path = os.path.join(run, name)
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        fail(f"cannot read {path}: {e}")
    if d.shape[1] != 2 * columns or d.shape[0] < 100 or not np.all(np.isfinite(d)):
        fail(f"{path}: expected {columns} finite vectors")
    t = d[:, 0]
    if np.any(np.diff(t) <= 0):
        fail(f"{path}: time is not increasing")
    return t, d[:, 1::2]


def echoed(text, name):
    found = re.findall(rf"^{name} = (\S+)", text, re.M)
    if len(found) != 1:
        fail(f"the log printed {len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError:
        fail(f"{name} = {found[0]} is not a number")


def head(header, netlist, title):
    return [
        f"beiholdstage model: {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/tha_top.spice",
        f".include {ROOT}/benches/adc_load.spice",
    ]


def track(header, netlist, amp):
    # clock static in track, adc gate off, as the track_bw deck
    return head(header, netlist, f"track at {amp} V") + [
        ".param vcm={vdd-1.25} fin={61e9/128}",
        "V1 vcc 0 {vdd}",
        "Iref vcc iref 100u",
        "Xdut vcc 0 inp inn clkp clkn iref outp outn tha_top",
        "Xadc vcc 0 outp outn g gb adc_load",
        "Vg g 0 0",
        "Vgb gb 0 {vdd}",
        f"Vsp sp 0 dc {{vcm}} ac 1 sin({{vcm}} {amp} {{fin}})",
        f"Vsn sn 0 dc {{vcm}} ac -1 sin({{vcm}} {-amp} {{fin}})",
        "Rsp sp inp 50",
        "Rsn sn inn 50",
        "Vcp cp 0 {vdd-0.6}",
        "Vcn cn 0 {vdd-0.9}",
        "Rcp cp clkp 50",
        "Rcn cn clkn 50",
        ".options method=gear reltol=1e-4 rshunt=1e12",
        ".control",
        "save v(xdut.hp) v(xdut.hn) v(outp) v(outn)",
    ] + ([
        "ac dec 50 10e6 40e9",
        "let gh = db(v(xdut.hp)-v(xdut.hn))",
        "let go = db(v(outp)-v(outn))",
        "meas ac gh0 find gh at=10e6",
        "meas ac go0 find go at=10e6",
        "let gh3 = gh0 - 3",
        "let go3 = go0 - 3",
        "meas ac bwh when gh=gh3 fall=last",
        "meas ac bwo when go=go3 fall=last",
        'echo "bw_hold = $&bwh"',
        'echo "bw_out = $&bwo"',
    ] if amp == FULL else []) + [
        "tran 5p 18.4n 0 5p",
        "wrdata track.dat v(xdut.hp)-v(xdut.hn) v(outp)-v(outn) (v(xdut.hp)+v(xdut.hn))/2",
        ".endc",
        ".end",
    ]


def stage(header, netlist, amps, cm):
    # the output stage, its bias, the clock buffer and the adc load, fed an
    # ideal held input: a switch onto 1 pF, opened by the clock buffer's lines
    lines = head(header, netlist, "output stage with the adc gate") + [
        ".param vcm={vdd-1.25} fin={61e9/128}",
        "V1 vcc 0 {vdd}",
        "Vg g 0 pulse(0 {vdd} 0.51n 20p 20p 410p 1n)",
        "Vgb gb 0 pulse({vdd} 0 0.51n 20p 20p 410p 1n)",
        ".model sampler sw vt=0 vh=0.01 ron=1 roff=1e15",
    ]
    saves = []
    for k, a in enumerate(amps):
        x = f"s{k}"
        lines += [
            f"I{x} vcc iref{x} 100u",
            f"Rcp{x} cp clkp{x} 50",
            f"Rcn{x} cn clkn{x} 50",
            f"Xclk{x} vcc 0 clkp{x} clkn{x} ckt{x} ckh{x} ick{x} tha_clkbuf",
            f"Xob{x} vcc 0 hp{x} hn{x} outp{x} outn{x} iob{x} tha_outbuf",
            f"Xbias{x} vcc 0 iref{x} vcas{x} vcash{x} main{x} comp{x} swp{x} swn{x} ick{x} ckt{x} ckh{x}"
            f" iob{x} outp{x} outn{x} tha_bias",
            f"Xadc{x} vcc 0 outp{x} outn{x} g gb adc_load",
            f"Cwp{x} outp{x} 0 10f",
            f"Cwn{x} outn{x} 0 10f",
            f"Vin{x} in{x} 0 sin(0 {a:.6g} {{fin}})",
            f"Bck{x} ck{x} 0 v = v(ckt{x}) - v(ckh{x})",
            f"S{x} in{x} held{x} ck{x} 0 sampler",
            f"C{x} held{x} 0 1p",
            f"Bp{x} hp{x} 0 v = {cm:.6f} + v(held{x})/2",
            f"Bn{x} hn{x} 0 v = {cm:.6f} - v(held{x})/2",
        ]
        for name, level in LINES.items():
            lines.append(f"V{name}{x} {name.replace('i_', '')}{x} 0 {level}")
        saves += [f"v(outp{x})", f"v(outn{x})", f"v(held{x})", f"v(ck{x})"]
    lines += [
        "Vcp cp 0 pulse({vdd-0.6} {vdd-0.9} {0.5n-20.833p} 41.667p 41.667p {0.5n-41.667p} 1n)",
        "Vcn cn 0 pulse({vdd-0.9} {vdd-0.6} {0.5n-20.833p} 41.667p 41.667p {0.5n-41.667p} 1n)",
        ".options method=gear reltol=1e-4 rshunt=1e12",
        ".control",
        "save " + " ".join(saves),
        "tran 5p 43n 0 5p",
        "wrdata stage.dat " + " ".join(
            f"v(outp{x})-v(outn{x}) v(held{x}) v(ck{x})" for x in (f"s{k}" for k in range(len(amps)))),
        ".endc",
        ".end",
    ]
    return lines


def droop(header, netlist):
    # +full scale, clocked; the droop deck's condition, shorter
    return head(header, netlist, "droop") + [
        f".include {ROOT}/benches/conditions.spice",
        f".include {ROOT}/benches/clock.spice",
        ".param vcm={vdd-1.25}",
        "Vsp sp 0 {vcm+0.4}",
        "Vsn sn 0 {vcm-0.4}",
        ".options method=gear reltol=1e-4 rshunt=1e12",
        ".control",
        "save v(xdut.hp) v(xdut.hn) v(clkp) v(clkn)",
        "tran 2p 16.2n 0 2p",
        "wrdata droop.dat v(xdut.hp)-v(xdut.hn) v(clkp)-v(clkn)",
        ".endc",
        ".end",
    ]


def feedthrough(header, netlist):
    # the feedthrough deck's hold copy: clock stopped in hold at 10.53 ns
    return head(header, netlist, "static hold") + [
        ".param vcm={vdd-1.25} fin={61e9/128}",
        "V1 vcc 0 {vdd}",
        "Iref vcc iref 100u",
        "Xdut vcc 0 inp inn clkp clkn iref outp outn tha_top",
        "Xadc vcc 0 outp outn 0 vcc adc_load",
        "Vsp sp 0 dc {vcm} sin({vcm} 0.4 {fin})",
        "Vsn sn 0 dc {vcm} sin({vcm} -0.4 {fin})",
        "Rsp sp inp 50",
        "Rsn sn inn 50",
        "Vcp cp 0 pulse({vdd-0.6} {vdd-0.9} {0.5n-20.833p} 41.667p 41.667p {0.5n-41.667p} 1n)",
        "Vcn cn 0 pulse({vdd-0.9} {vdd-0.6} {0.5n-20.833p} 41.667p 41.667p {0.5n-41.667p} 1n)",
        "Bcp cph 0 v = time < 10.53n ? v(cp) : {vdd-0.9}",
        "Bcn cnh 0 v = time < 10.53n ? v(cn) : {vdd-0.6}",
        "Rcp cph clkp 50",
        "Rcn cnh clkn 50",
        ".options method=gear reltol=1e-4 rshunt=1e12",
        ".control",
        "save v(outp) v(outn)",
        "tran 5p 28.4n 0 5p",
        "wrdata hold.dat v(outp)-v(outn)",
        ".endc",
        ".end",
    ]


def bench(header, netlist, name, amp=None):
    # a bench's own deck with the includes made absolute
    out = [f"beiholdstage model: benches/{name}.sp", f".include {header}", f".include {netlist}"]
    text = open(os.path.join(ROOT, "benches", name + ".sp")).read().splitlines()[1:]
    changed = 0
    for line in text:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {os.path.normpath(os.path.join(ROOT, 'benches', words[1]))}"
        if amp is not None and line.startswith(".param") and " amp=0.4 " in line:
            line = line.replace(" amp=0.4 ", f" amp={amp} ")
            changed += 1
        out.append(line)
    if amp is not None and changed != 1:
        fail(f"benches/{name}.sp has no '.param ... amp=0.4' line to set")
    return out


def grid(t, y, stop, cycles):
    # the last whole cycles on an even grid
    span = cycles / FIN
    tt = np.linspace(stop - span, stop, 64 * cycles, endpoint=False)
    return tt, np.interp(tt, t, y)


def odd(xs, y1s, y3s, orders):
    # phasors of a stage y = c1 x + t1 x' + sum c_n x^n + t3 (x^3)', input
    # x = Re(X e^jwt); cos^n holds k1(n) of the fundamental and k3(n) of the third:
    # Y3 / X^3 = sum c_n k3(n) |X|^(n-3) + j 3w t3 / 4
    # Y1 / X = c1 + jw t1 + sum c_n k1(n) |X|^(n-1) + jw t3 (3/4) |X|^2
    # the c_n and t3 are fitted to the third harmonic, weighted by |X|^2 so that
    # each amplitude counts in dBc; the fundamental's compression is left out
    w = 2 * np.pi * FIN
    k1 = {n: comb(n, (n - 1) // 2) / 2 ** (n - 1) for n in orders}
    k3 = {n: comb(n, (n - 3) // 2) / 2 ** (n - 1) for n in orders}
    rows, rhs = [], []
    for x, y3 in zip(xs, y3s):
        r, z = abs(x) ** 2, y3 / x**3
        rows += [[r * k3[n] * abs(x) ** (n - 3) for n in orders] + [0.0],
                 [0.0] * len(orders) + [3 * w * r / 4]]
        rhs += [r * z.real, r * z.imag]
    c, *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    cn, t3 = dict(zip(orders, c[:-1])), c[-1]
    lin = [y1 / x - 0.75j * w * t3 * abs(x) ** 2 - sum(cn[n] * k1[n] * abs(x) ** (n - 1) for n in orders)
           for x, y1 in zip(xs, y1s)]
    c1 = complex(np.mean(lin))
    return c1.real, c1.imag / w, cn, t3


def fit_track(records, bw):
    xs, y1s, y3s = [], [], []
    for amp, (t, h) in records.items():
        xs.append(-1j * amp)
        y1s.append(phasor(t, h, t[-1], 4) * (1 + 1j * FIN / bw))
        y3s.append(phasor(t, h, t[-1], 4, 3) * (1 + 3j * FIN / bw))
    a1, t1, cn, t3 = odd(xs, y1s, y3s, (3, 5, 7))
    return {"alpha1": a1, "tau1": t1, "alpha3": cn[3], "alpha5": cn[5], "alpha7": cn[7], "tau3": t3}


def crossings(t, v, rising):
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0] if rising else np.nonzero((v[:-1] >= 0) & (v[1:] < 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def fit_stage(t, data, amps):
    # held out = gain1 s + gain3 s^3 + gain5 s^5 + (kick1 + kick3 s^2) s', with s
    # the held value and s' the input's slope at the hold edge; s^2 s' is
    # (s^3)' / 3, so the kick's phasors are the track stage's with tau = kick / 3
    xs, y1s, y3s = [], [], []
    for k, a in enumerate(amps):
        out, held, ck = data[:, 3 * k], data[:, 3 * k + 1], data[:, 3 * k + 2]
        holds = crossings(t, ck, False)
        holds = holds[(holds > 10e-9) & (holds < t[-1] - 1e-9)]
        if holds.size < 24:
            fail(f"the output-stage run gave {holds.size} held samples at {a} V")
        # hold edges on the bench clock's 1 ns grid; a crossing read off the
        # record's steps scatters by a tenth of a picosecond
        n = np.round((holds - holds[0]) / 1e-9)
        edges = holds[0] + np.mean(holds - holds[0] - n * 1e-9) + n * 1e-9
        instants = edges + 0.45e-9
        s = np.interp(instants, t, held)
        o = np.interp(instants, t, out)
        ideal = a * np.sin(2 * np.pi * FIN * edges)
        if np.max(np.abs(s - ideal)) > 0.02 * a:
            fail(f"the ideal sampler's held values miss their input by {np.max(np.abs(s - ideal)):.4g} V at {a} V")
        xs.append(harmonic(edges, s, 1))
        y1s.append(harmonic(edges, o, 1))
        y3s.append(harmonic(edges, o, 3) - y1s[-1] / xs[-1] * harmonic(edges, s, 3))
    g1, k1, gn, t3 = odd(xs, y1s, y3s, (3, 5))
    return {"gain1": g1, "gain3": gn[3], "gain5": gn[5], "kick1": k1, "kick3": 3 * t3}


def harmonic(t, y, order):
    # phasor of one harmonic from samples at any instants
    w = 2 * np.pi * FIN
    cols = [np.ones_like(t)] + [f(h * w * t) for h in range(1, 6) for f in (np.cos, np.sin)]
    c, *_ = np.linalg.lstsq(np.column_stack(cols), y, rcond=None)
    return complex(c[2 * order - 1], -c[2 * order])


def droop_rate(t, data):
    h, ck = data[:, 0], data[:, 1]
    holds = crossings(t, ck, False)
    tracks = crossings(t, ck, True)
    rates, levels = [], []
    for th in holds[holds > 10e-9]:
        nxt = tracks[tracks > th]
        if nxt.size == 0:
            break
        a, b = th + 30e-12, nxt[0]
        ha, hb = np.interp([a, b], t, h)
        rates.append((ha - hb) / (b - a))
        levels.append(ha)
    if len(rates) < 4:
        fail(f"the droop run gave {len(rates)} hold phases")
    return float(np.mean(rates) / np.mean(levels))


def hold_amplitude(t, v):
    # sine at fin plus a slow cubic for droop, over 8 input cycles of static
    # hold; the sine on the record's own time, as the track phasor
    m = (t >= 11.5e-9) & (t <= 11.5e-9 + 8 / FIN)
    tt, slow = t[m], t[m] - t[m][0]
    w = 2 * np.pi * FIN
    a = np.column_stack([np.sin(w * tt), np.cos(w * tt), np.ones_like(tt), slow, slow**2, slow**3])
    c, *_ = np.linalg.lstsq(a, v[m], rcond=None)
    return complex(c[1], -c[0])


def phasor(t, v, stop, cycles, order=1):
    tt, vv = grid(t, v, stop, cycles)
    return 2 * np.mean(vv * np.exp(-2j * np.pi * order * FIN * tt))


def write(path, p):
    with open(path, "w") as f:
        for k in NAMES:
            f.write(f"{k} = {p[k]:.9g}\n")
    return path


def build(run):
    obj = os.path.join(run, "obj")
    cmd = ["verilator", "--cc", "--exe", "--build", "-j", "1", "--Mdir", obj, "-o", "tha",
           "-CFLAGS", "-O2", os.path.join(HERE, "tha.sv"), os.path.join(HERE, "main.cpp")]
    with open(os.path.join(run, "verilator.log"), "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        fail(f"verilator failed (exit {r.returncode}); see {run}/verilator.log")
    return os.path.join(obj, "tha")


def model(exe, params, out, amp, cycles=61, n=128, noise=False, seed=1):
    stop = (10 + n + 2) * 1e-9
    cmd = [exe, "--params", params, "--out", out, "--amp", f"{amp}", "--fin", f"{cycles * 1e9 / n!r}",
           "--stop", f"{stop:.6g}", "--seed", str(seed)] + ([] if noise else ["--no-noise"])
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        fail(f"the model failed: {r.stderr.strip()}")
    return figures(out, cycles, n)


def figures(path, cycles=61, n=128):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "fft.py"), path, "--cycles", str(cycles),
                        "--n", str(n)], capture_output=True, text=True)
    if r.returncode != 0:
        fail(f"tools/fft.py on {path}: {r.stderr.strip()}")
    got = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
    if "hd3_dbc" not in got or "sfdr_db" not in got:
        fail(f"tools/fft.py printed no hd3_dbc or sfdr_db for {path}")
    return {k: float(v) for k, v in got.items()}


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    header = os.environ.get("SIGNOFF_HEADER")
    run = os.environ.get("SIGNOFF_DIR")
    if not netlist or not header or not run:
        fail("SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR must be set (run it as a sign-off command bench)")

    # transistor hd3, full scale and 0.4 Vppd, beside the block runs
    full = start(run, "hd3_full", [line.replace("hd3.dat", "hd3_full.dat") for line in bench(header, netlist, "hd3")])
    half = start(run, "hd3_half", [line.replace("hd3.dat", "hd3_half.dat")
                                   for line in bench(header, netlist, "hd3", amp=HALF)])

    # core in track: bandwidth, then the polynomial and its slopes
    records, out_track, cm = {}, None, None
    for amp in AMPS:
        name = f"track_{amp}"
        lines = [line.replace("track.dat", name + ".dat") for line in track(header, netlist, amp)]
        text = spice(run, name, lines)
        if amp == FULL:
            bw_hold, bw_out = echoed(text, "bw_hold"), echoed(text, "bw_out")
        t, d = record(run, name + ".dat", 3)
        records[amp] = (t, d[:, 0])
        if amp == FULL:
            out_track = phasor(t, d[:, 1], t[-1], 4)
            cm = float(np.mean(d[t > 10e-9, 2]))
    p = fit_track(records, bw_hold)
    p["bandwidth"] = bw_hold

    # output stage, sampling and kickback
    amps = [abs(p["alpha1"]) * a for a in STAGE_AMPS]
    spice(run, "stage", stage(header, netlist, amps, cm))
    t, d = record(run, "stage.dat", 3 * len(amps))
    p.update(fit_stage(t, d, amps))

    # droop and feedthrough
    spice(run, "droop", droop(header, netlist))
    t, d = record(run, "droop.dat", 2)
    p["droop"] = droop_rate(t, d)
    spice(run, "hold", feedthrough(header, netlist))
    t, d = record(run, "hold.dat", 1)
    ratio = hold_amplitude(t, d[:, 0]) / out_track
    p["feedthrough"] = abs(ratio) * np.sign(ratio.real)

    # noise at the hold node from the snr estimate
    text = spice(run, "snr", bench(header, netlist, "snr"))
    snr, signal = echoed(text, "snr_db"), echoed(text, "snr_signal_vpk")
    p["noise"] = signal / np.sqrt(2) * 10 ** (-snr / 20)

    params = write(os.path.join(run, "tha.params"), p)
    exe = build(run)
    m_full = model(exe, params, os.path.join(run, "model_full.dat"), FULL)
    m_half = model(exe, params, os.path.join(run, "model_half.dat"), HALF)
    sweep = [model(exe, params, os.path.join(run, f"model_{c}.dat"), FULL, cycles=c) for c in SWEEP]

    # the review's checks: the noise on, and the sampling and kickback term left out
    noisy = [model(exe, params, os.path.join(run, f"model_noise_{a}.dat"), a, noise=True) for a in (FULL, HALF)]
    bare = write(os.path.join(run, "tha_no_kick.params"), dict(p, kick1=0.0, kick3=0.0))
    no_kick = [model(exe, bare, os.path.join(run, f"model_no_kick_{a}.dat"), a) for a in (FULL, HALF)]

    finish(run, "hd3_full", full)
    finish(run, "hd3_half", half)
    t_full = figures(os.path.join(run, "hd3_full.dat"))
    t_half = figures(os.path.join(run, "hd3_half.dat"))

    for k in ("alpha1", "tau1", "alpha3", "alpha5", "alpha7", "tau3", "gain1", "gain3", "gain5", "kick1", "kick3"):
        print(f"param_{k} = {p[k]:.6g}")
    print(f"bw_hold_ghz = {bw_hold / 1e9:.4f}")
    print(f"bw_out_ghz = {bw_out / 1e9:.4f}")
    print(f"droop_per_ns = {p['droop'] * 1e-9:.6g}")
    print(f"feedthrough_db = {20 * np.log10(abs(ratio)):.3f}")
    print(f"noise_uv = {p['noise'] * 1e6:.3f}")
    print(f"hd3_model_dbc = {m_full['hd3_dbc']:.3f}")
    print(f"hd3_tran_dbc = {t_full['hd3_dbc']:.3f}")
    print(f"hd3_error_db = {abs(m_full['hd3_dbc'] - t_full['hd3_dbc']):.3f}")
    print(f"hd3_half_model_dbc = {m_half['hd3_dbc']:.3f}")
    print(f"hd3_half_tran_dbc = {t_half['hd3_dbc']:.3f}")
    print(f"hd3_half_error_db = {abs(m_half['hd3_dbc'] - t_half['hd3_dbc']):.3f}")
    for tag, (a, b) in (("noise", noisy), ("no_kick", no_kick)):
        print(f"hd3_{tag}_model_dbc = {a['hd3_dbc']:.3f}")
        print(f"hd3_half_{tag}_model_dbc = {b['hd3_dbc']:.3f}")
    for c, s in zip(SWEEP, sweep):
        print(f"sweep_{c}_sfdr_db = {s['sfdr_db']:.3f}")
    print(f"sfdr_min_db = {min(s['sfdr_db'] for s in sweep):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

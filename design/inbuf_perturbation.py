#!/usr/bin/env python3
import argparse
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import CORNERS, kit_files, ngspice_version, run_deck  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CSV = os.path.join(HERE, "inbuf_perturbation.csv")
K_Q = 8.617333e-5  # Boltzmann over charge, V/K

# the cell's design values (cells/tha_inbuf.spice)
IM = 3.0e-3        # A, main pair, per side
RM = 121.2         # ohm, main degeneration (rppd 4u x 1.60u)
RE_M = 7.13 * 4 / 16   # ohm, sixteen one-emitter npn13G2 in parallel (kit: re = 7.13 (4/Nx))
RC = 435.6         # ohm, comp degeneration (rppd 2u x 3.10u)
RE_C = 7.13 * 4 / 2    # ohm, two one-emitter npn13G2 in parallel
RL = 83.0          # ohm, load
AMP_FS = 0.4       # V peak differential at the pins: 0.8 Vppd
FIN = 61e9 / 128
SWEEP_IC = np.round(np.arange(0.950, 1.1501, 0.005), 3) * 1e-3  # A, whole comp tail
Y_TAIL_2FIN = 8.8e-3  # S, |Y| of the main sink at 2 fin, from tha_bias (.ac)


# per pair, W = I R + VT: alpha1 = I / (2 W), alpha3 = -VT I / (24 W^4); the
# crossed comp pair nulls the cubic when Im / Wm^4 = Ic / Wc^4 (the
# low-distortion 50 GS/s track-hold paper, Section IV-B)
def perturbation(temp_c):
    vt = K_Q * (temp_c + 273.15)
    wm = IM * (RM + RE_M) + vt
    # comp current for the cubic null at the drawn Rc: Ic / (Ic Rc' + VT)^4 = Im / Wm^4
    rc = RC + RE_C
    # I / (I R + VT)^4 peaks at I R = VT / 3; the null lies above that peak,
    # where it falls with I
    lo, hi = vt / (3 * rc), IM
    for _ in range(200):
        ic = 0.5 * (lo + hi)
        f = ic / (ic * rc + vt) ** 4 - IM / wm ** 4
        lo, hi = (ic, hi) if f > 0 else (lo, ic)
    wc = ic * rc + vt
    a1m, a3m = IM / (2 * wm), -vt * IM / (24 * wm ** 4)

    def hd3_db(icx):
        wcx = icx * rc + vt
        a1 = a1m - icx / (2 * wcx)
        a3 = a3m + vt * icx / (24 * wcx ** 4)
        return 20 * np.log10(max(abs(0.25 * a3 / a1 * AMP_FS ** 2), 1e-12)), a1

    hd3_main_alone = 20 * np.log10(abs(0.25 * a3m / a1m * AMP_FS ** 2))
    _, a1_net = hd3_db(ic)
    xm = AMP_FS / (2 * wm)
    tail = 0.5 * Y_TAIL_2FIN * (vt / 4) * xm ** 2 / (2 * IM) * (vt / wm)
    return {
        "vt": vt, "wm": wm, "wc": wc, "ic_null": ic, "xm": xm, "xc": AMP_FS / (2 * wc),
        "gain_cost": (wc / wm) ** 3, "gain": RL * 2 * a1_net,
        "hd3_main_alone_db": hd3_main_alone, "hd3_tail_db": 20 * np.log10(tail),
    }


# static transfer at 0.8 and 0.4 Vppd: the comp current is set where the
# full-scale hd3 of this sweep is lowest, not at the cubic null (finding R8)
def sweep_deck():
    lines = [
        "tha_inbuf static transfer",
        ".include header.spice",
        f".include {ROOT}/cells/tha_inbuf.spice",
        "V1 vcc 0 {vdd}",
        "Vcas vcas 0 {vdd-0.30}",
        "Ep inp cm d 0 0.5",
        "En inn cm d 0 -0.5",
        "Vcm cm 0 {vdd-1.25}",
        "Vd d 0 0",
        f"Im i_main 0 {2 * IM}",
        "Ic i_comp 0 1m",
        "X1 vcc 0 inp inn vcas i_main i_comp rlp rln tha_inbuf",
        ".control",
    ]
    for k, ic in enumerate(SWEEP_IC):
        lines += [
            f"alter ic dc = {ic:.6e}",
            "dc vd -0.45 0.45 0.005",
            "let vo = v(rlp)-v(rln)",
            f"wrdata tr{k}.dat vo",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def hd3_of_transfer(vid, vo, amp):
    n, cyc = 128, 61
    x = amp * np.sin(2 * np.pi * cyc * np.arange(n) / n)
    y = np.interp(x, vid, vo)
    p = np.abs(np.fft.rfft(y)) ** 2
    h3 = (3 * cyc) % n
    h3 = n - h3 if h3 > n // 2 else h3
    return 10 * np.log10(p[h3] / p[cyc]), 2 * np.sqrt(p[cyc]) / n / amp


def main():
    ap = argparse.ArgumentParser(description="the comp pair: perturbation analysis, then the large-signal sweep at full scale")
    ap.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    args = ap.parse_args()
    temp = CORNERS[args.corner][5]
    pt = perturbation(temp)
    print(f"perturbation ({args.corner}): Wm = {pt['wm']:.3f} V, main alone HD3 = "
          f"{pt['hd3_main_alone_db']:.1f} dBc at 0.8 Vppd")
    print(f"  cubic null at Ic = {pt['ic_null'] * 1e3:.3f} mA a side (tail "
          f"{2 * pt['ic_null'] * 1e3:.3f} mA), Wc = {pt['wc']:.3f} V, comp modulation "
          f"{pt['xc']:.2f}, gain cost {pt['gain_cost']:.3f}, gain RL*Gm = {pt['gain']:.3f}")
    print(f"  tail bounce: main pair x = {pt['xm']:.2f}, |Y| = {Y_TAIL_2FIN * 1e3:.1f} mS at 2 fin: "
          f"HD3 term {pt['hd3_tail_db']:.1f} dBc")
    rows = []
    with tempfile.TemporaryDirectory() as rundir:
        kit_files(rundir, args.corner, "design/inbuf_perturbation.py")
        run_deck(rundir, sweep_deck())
        for k, ic in enumerate(SWEEP_IC):
            d = np.loadtxt(os.path.join(rundir, f"tr{k}.dat"))
            fs, g = hd3_of_transfer(d[:, 0], d[:, 1], AMP_FS)
            half, _ = hd3_of_transfer(d[:, 0], d[:, 1], AMP_FS / 2)
            rows.append((ic * 1e3, fs, half, g))
    best = min(rows, key=lambda r: r[1])
    with open(CSV, "w") as f:
        f.write(f"# generated by design/inbuf_perturbation.py --corner {args.corner} "
                f"({ngspice_version()}, IHP SG13G2, static transfer of cells/tha_inbuf.spice); "
                f"do not edit\n")
        f.write("i_comp_ma,hd3_fs_dbc,hd3_half_dbc,gain\n")
        for r in rows:
            f.write(f"{r[0]:.3f},{r[1]:.2f},{r[2]:.2f},{r[3]:.4f}\n")
    print("large-signal sweep (static, 0.8 / 0.4 Vppd):")
    for r in rows:
        mark = "  <- lowest at full scale" if r is best else ""
        print(f"  i_comp {r[0]:.3f} mA: HD3 {r[1]:7.1f} / {r[2]:7.1f} dBc, gain {r[3]:.4f}{mark}")
    print(f"i_comp_chosen_ma = {best[0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

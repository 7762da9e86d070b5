#!/usr/bin/env python3
"""fT, beta and Vbe of one IHP SG13G2 npn13G2 emitter versus collector current.

    python3 design/ft_table.py [--corner typ|slow_cold|slow_hot|fast_hot|fast_cold]
                               [--out FILE.csv]

Writes design/ft_table.csv (typ; other corners design/ft_table_<corner>.csv
unless --out is given) and prints the collector current density of peak fT.

Bench (one ngspice deck, generated here):
  * npn13G2 Nx=1, base at DC 0 V through a 1 H choke, emitter pulled by an ideal
    DC current source and held at AC ground by a 1 F capacitor; the collector is
    driven by a VCVS to V(e) + 1.0 V from ground, so Vce = 1.0 V exactly and the
    collector is an AC short (the h21 condition); Ic is read in that source.
    Substrate tied to the emitter node (Vcs = 1 V).
  * Ic is set through the emitter current: a first operating point at Ie = Ic
    gives Ib, the second point uses Ie = Ic + Ib, so Ic lands on the target.
  * A 1 A AC current drives the base; h21 = Ic_ac / Ib_ac, and
    fT = |h21(10 GHz)| * 10 GHz, which holds while 10 GHz sits in the -20 dB/dec
    region (beta * f_beta < 10 GHz * |h21|; true for every row here). |h21| at
    5 GHz is also taken and the ratio printed as a check of that slope.
  * Self-heating stays on (the kit default, selft=1), so high-current rows
    include the device's own temperature rise, as a circuit would see it.

Corner: process libraries and temperature from the project's corner table
(signoff/beiholdstage.limits.toml); Vce stays 1.0 V at every corner.
The .spiceinit and the corner header are generated from $PDK_ROOT, so the script
runs from a fresh clone.
"""
import argparse
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import CORNERS, kit_files, ngspice_version  # noqa: E402


VCE = 1.0                    # V
F_MEAS = 10e9                # Hz, in the -20 dB/dec region of h21
AE_UM2 = 0.07 * 0.9          # drawn emitter area of one npn13G2 emitter, um^2
# collector currents per emitter, mA: dense at low current, fine around the peak
IC_MA = [0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2,
         1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2, 2.3, 2.4, 2.5, 2.6,
         2.7, 2.8, 2.9, 3.0, 3.1, 3.2, 3.3, 3.4, 3.5]

HERE = os.path.dirname(os.path.abspath(__file__))
CSV = os.path.join(HERE, "ft_table.csv")






def deck(points, with_ac):
    """points: list of emitter currents (A). Prints OP / AC lines per point."""
    lines = [
        "npn13G2 fT bench",
        ".include header.spice",
        "XQ1 c b e e npn13G2 Nx=1",
        "Ec c cx e 0 1",           # collector follows the emitter ...
        f"Vce cx 0 {VCE}",         # ... plus 1.0 V: Vce fixed, c at AC ground
        "Vbm b bb 0",              # base current meter
        "Lb bb 0 1",               # DC base bias 0 V, open at RF
        "Iac 0 b dc 0 ac 1",       # 1 A AC into the base
        "Ie e 0 1m",               # emitter current (altered per point)
        "Ce e 0 1",                # emitter AC ground
        ".control",
    ]
    for k, ie in enumerate(points):
        lines += [
            f"alter ie dc = {ie:.6e}",
            "op",
            f"echo OP {k} $&i(vce) $&i(vbm) $&v(b) $&v(e)",
        ]
        if with_ac:
            lines += [
                f"ac lin 1 {F_MEAS / 2:.6e} {F_MEAS / 2:.6e}",
                "let h21 = mag(i(vce))",
                f"echo AC5 {k} $&h21",
                f"ac lin 1 {F_MEAS:.6e} {F_MEAS:.6e}",
                "let h21 = mag(i(vce))",
                f"echo AC10 {k} $&h21",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(rundir, text):
    with open(os.path.join(rundir, "bench.sp"), "w") as f:
        f.write(text)
    out = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=rundir,
                         capture_output=True, text=True)
    rows = {}
    for line in out.stdout.splitlines():
        p = line.split()
        if p and p[0] in ("OP", "AC5", "AC10"):
            rows.setdefault(p[0], {})[int(p[1])] = [float(x) for x in p[2:]]
    if "OP" not in rows:
        sys.exit("ngspice failed:\n" + out.stdout[-2000:] + out.stderr[-2000:])
    return rows


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    ap.add_argument("--out", help="CSV path (default design/ft_table.csv at typ, "
                    "design/ft_table_<corner>.csv otherwise)")
    args = ap.parse_args()
    csv = args.out or (CSV if args.corner == "typ"
                       else os.path.join(HERE, f"ft_table_{args.corner}.csv"))
    ic = np.array(IC_MA) * 1e-3

    rundir = tempfile.mkdtemp(prefix="ft_table_")
    try:
        kit_files(rundir, args.corner, "design/ft_table.py")
        # pass 1: Ie = Ic target -> base current
        op1 = run(rundir, deck(ic, with_ac=False))["OP"]
        ib1 = np.array([abs(op1[k][1]) for k in range(len(ic))])
        # pass 2: Ie = Ic + Ib, with AC
        res = run(rundir, deck(ic + ib1, with_ac=True))
    finally:
        shutil.rmtree(rundir, ignore_errors=True)

    n = len(ic)
    ic_sim = np.array([abs(res["OP"][k][0]) for k in range(n)])
    ib_sim = np.array([abs(res["OP"][k][1]) for k in range(n)])
    vbe = np.array([res["OP"][k][2] - res["OP"][k][3] for k in range(n)])
    beta = ic_sim / ib_sim
    h21_10 = np.array([res["AC10"][k][0] for k in range(n)])  # Ib_ac = 1 A
    h21_5 = np.array([res["AC5"][k][0] for k in range(n)])
    ft = h21_10 * F_MEAS
    slope = h21_5 / h21_10           # 2.0 in a clean -20 dB/dec region

    temp = CORNERS[args.corner][5]
    with open(csv, "w") as f:
        f.write(f"# generated by design/ft_table.py --corner {args.corner} "
                f"({ngspice_version()}, IHP SG13G2 {args.corner}, {temp} C, Vce {VCE} V, "
                f"npn13G2 Nx=1, fT=|h21|*f at {F_MEAS / 1e9:g} GHz); do not edit\n")
        f.write("ic_ma,jc_ma_per_um2,vbe_v,beta,ft_ghz\n")
        for k in range(n):
            f.write(f"{ic_sim[k] * 1e3:.3f},{ic_sim[k] * 1e3 / AE_UM2:.3f},"
                    f"{vbe[k]:.4f},{beta[k]:.1f},{ft[k] / 1e9:.2f}\n")

    kpk = int(np.argmax(ft))
    print(f"{'Ic/mA':>7} {'Vbe/V':>7} {'beta':>7} {'fT/GHz':>7} {'h21(5G)/h21(10G)':>17}")
    for k in range(n):
        print(f"{ic_sim[k] * 1e3:7.3f} {vbe[k]:7.4f} {beta[k]:7.1f} "
              f"{ft[k] / 1e9:7.2f} {slope[k]:17.3f}")
    print(f"peak fT {ft[kpk] / 1e9:.1f} GHz at Ic {ic_sim[kpk] * 1e3:.2f} mA per "
          f"emitter = {ic_sim[kpk] * 1e3 / AE_UM2:.1f} mA/um^2 "
          f"({args.corner}, Vce {VCE} V)")
    print(f"wrote {os.path.relpath(csv)}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Command bench vce: the device rules of beiholdstage, on every device.

Reads the simulated netlist ($SIGNOFF_NETLIST, the leaf cells as the
sign-off tool gives them for this corner: schematic or extracted) and
cells/tha_top.spice, and finds every npn13G2 and sg13_lv_nmos/pmos below
tha_top by walking the hierarchy, so that no device is left out. It then
writes a deck in $SIGNOFF_DIR that includes $SIGNOFF_HEADER and the
netlist, runs the specification's clocked bench at full scale and
476.5625 MHz from the operating point on (10 ns of settling and 21 ns
more), and prints, over every time step:
(the ADC load starts its Cs at the outputs' level, as if it had been
converting, so the first gate-on kick is an ordinary one)

  vce_max_v      largest v(c) - v(e) of any npn13G2 (the specification's row)
  vcb_min_v      lowest v(c) - v(b) of any npn13G2 while it conducts
                 (Ic above 10 uA an emitter)
  ob_vcb_min_v   the same for the output pair alone (its rule is -0.1 V:
                 its base current is the droop)
  veb_rev_max_v  largest reverse v(e) - v(b) of any npn13G2
  ic_peak_ma     largest collector current an emitter (Ic / Nx)
  lv_vds_max_v   largest |Vds| of any sg13_lv transistor
  lv_vds_min_v   lowest |Vds| of any sg13_lv transistor that conducts
                 (|Id| above 1 uA: the mirrors run near 2 uA/um in weak
                 to moderate inversion, so Vgs would not tell). A diode-
                 connected device (drain on its gate) is saturated by
                 construction, and its Vds is its Vgs: the floor, which
                 keeps current sources saturated, leaves it out
  lv_vgs_max_v   largest |Vgs| of any sg13_lv transistor
  vce_devices    how many npn13G2 were probed; lv_devices, sg13_lv ones

and, as plain text (no figure), the device that sets each figure.
Exits non-zero when ngspice fails or a figure is missing.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROG = "vce.py"
NPN = "npn13g2"
LV = ("sg13_lv_nmos", "sg13_lv_pmos")
CONDUCTING_IC = 10e-6  # A an emitter: below this a junction's bias is moot
CONDUCTING_ID = 1e-6  # A: an lv transistor below this is off
OUTPUT_PAIR = ("xdut.xob.xq1", "xdut.xob.xq2")  # tha_outbuf's degenerated pair


def fail(msg):
    print(f"{PROG}: error: {msg}", file=sys.stderr)
    sys.exit(2)


def read_subckts(paths):
    """Subcircuit name -> (ports, instance lines) from SPICE files."""
    subckts = {}
    for path in paths:
        try:
            text = open(path).read()
        except OSError as e:
            fail(f"cannot read {path}: {e}")
        lines = []
        for raw in text.splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        cur = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                cur = words[1].lower()
                ports = [w.lower() for w in words[2:] if "=" not in w]
                subckts[cur] = (ports, [])
            elif key == ".ends":
                cur = None
            elif cur and key[0] == "x":
                subckts[cur][1].append(line.split("$")[0].split(";")[0])
    return subckts


def instance(line):
    """(name, nodes, subckt, params) of an X line."""
    words = line.split()
    plain = [w for w in words if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words if "=" in w)
    return plain[0].lower(), [w.lower() for w in plain[1:-1]], plain[-1].lower(), params


def walk(subckts, name, path, netmap, found):
    """Collect npn13G2 and sg13_lv devices under subckt `name`."""
    ports, body = subckts[name]
    for line in body:
        iname, nodes, sub, params = instance(line)
        full = f"{path}.{iname}" if path else iname
        mapped = []
        for n in nodes:
            if n in netmap:
                mapped.append(netmap[n])
            elif n in ("0", "gnd!"):
                mapped.append("0")
            else:
                mapped.append(f"{path}.{n}" if path else n)
        if sub == NPN:
            nx = float(params.get("nx", "1"))
            found.append(("npn", full, mapped[:3], nx))
        elif sub in LV:
            found.append((sub, full, mapped[:4], 1.0))
        elif sub in subckts:
            sports = subckts[sub][0]
            if len(sports) != len(mapped):
                fail(f"{full}: {len(mapped)} nodes for {sub}'s {len(sports)} ports")
            walk(subckts, sub, full, dict(zip(sports, mapped)), found)
    return found


def v(node):
    return "0" if node == "0" else f"v({node})"


def deck(devices, netlist, header):
    top = os.path.join(ROOT, "cells", "tha_top.spice")
    b = os.path.join(ROOT, "benches")
    out = [
        "beiholdstage vce: device rules over a clocked full-scale run",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f".include {b}/adc_load.spice",
        f".include {b}/conditions.spice",
        f".include {b}/clock.spice",
        ".param vcm={vdd-1.25} amp=0.4 fin={61e9/128}",
        "Vsp sp 0 dc {vcm} sin({vcm} {amp} {fin})",
        "Vsn sn 0 dc {vcm} sin({vcm} {-amp} {fin})",
        ".options method=gear reltol=1e-4 rshunt=1e12",
        ".control",
    ]
    saves = set()
    for kind, name, nodes, _ in devices:
        saves.update(v(n) for n in nodes if n != "0")
        if kind == "npn":
            saves.add(f"@q.{name}.qnpn13g2[ic]")
        else:
            saves.add(f"@n.{name}.n{kind}[ids]")
    out.append("save " + " ".join(sorted(saves)))
    out.append("tran 5p 31n 0 5p")
    for i, (kind, name, nodes, nx) in enumerate(devices):
        if kind == "npn":
            c, bb, e = (v(n) for n in nodes)
            ic = f"@q.{name}.qnpn13g2[ic]"
            out += [
                f"let d{i}a = vecmax({c}-{e})",
                f"let d{i}b = vecmin(({c}-{bb}) + 100*({ic} lt {CONDUCTING_IC * nx:.4g}))",
                f"let d{i}c = vecmax({e}-{bb})",
                f"let d{i}d = vecmax({ic})*1000/{nx}",
                f'echo "NPN {name} $&d{i}a $&d{i}b $&d{i}c $&d{i}d"',
            ]
        else:
            d, g, s, _ = (v(n) for n in nodes)
            sign = "" if kind == "sg13_lv_nmos" else "-"
            vds, vgs = f"{sign}({d}-{s})", f"{sign}({g}-{s})"
            ids = f"abs(@n.{name}.n{kind}[ids])"
            off = "100" if nodes[0] == nodes[1] else f"100*({ids} lt {CONDUCTING_ID})"
            out += [
                f"let d{i}a = vecmax({vds})",
                f"let d{i}b = vecmin({vds} + {off})",
                f"let d{i}c = vecmax({vgs})",
                f'echo "LV {name} $&d{i}a $&d{i}b $&d{i}c"',
            ]
    out += [".endc", ".end", ""]
    return "\n".join(out)


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    header = os.environ.get("SIGNOFF_HEADER")
    run = os.environ.get("SIGNOFF_DIR", ".")
    if not netlist or not header:
        fail("SIGNOFF_NETLIST and SIGNOFF_HEADER must be set (run it as a sign-off command bench)")
    top = os.path.join(ROOT, "cells", "tha_top.spice")
    subckts = read_subckts([netlist, top])
    if "tha_top" not in subckts:
        fail("no tha_top subcircuit")
    ports = subckts["tha_top"][0]
    netmap = {p: p for p in ports}
    netmap["gnd"] = "0"
    devices = walk(subckts, "tha_top", "xdut", netmap, [])
    npn = [d for d in devices if d[0] == "npn"]
    lv = [d for d in devices if d[0] != "npn"]
    if not npn:
        fail("no npn13G2 found under tha_top")
    path = os.path.join(run, "vce.sp")
    with open(path, "w") as f:
        f.write(deck(devices, netlist, header))
    log = os.path.join(run, "vce.log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=run, stdout=f, stderr=subprocess.STDOUT)
    text = open(log).read()
    if r.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses|no such",
                                       text, re.M | re.I):
        fail(f"ngspice failed (exit {r.returncode}); see {log}")
    rows = {}
    for line in text.splitlines():
        w = line.split()
        if w and w[0] in ("NPN", "LV"):
            try:
                rows[w[1]] = (w[0], [float(x) for x in w[2:]])
            except ValueError:
                fail(f"unparsed line in {log}: {line.strip()}")
    missing = [d[1] for d in devices if d[1] not in rows]
    if missing:
        fail(f"no figures for {len(missing)} devices, first {missing[0]}")
    npn_rows = [(k, x) for k, (t, x) in rows.items() if t == "NPN"]
    lv_rows = [(k, x) for k, (t, x) in rows.items() if t == "LV"]

    def pick(items, idx, best):
        k, x = best(items, key=lambda kv: kv[1][idx])
        return x[idx], k

    figs = [
        ("vce_max_v", pick(npn_rows, 0, max)),
        ("vcb_min_v", pick(npn_rows, 1, min)),
        ("veb_rev_max_v", pick(npn_rows, 2, max)),
        ("ic_peak_ma", pick(npn_rows, 3, max)),
    ]
    ob_rows = [(k, x) for k, x in npn_rows if k in OUTPUT_PAIR]
    if len(ob_rows) != len(OUTPUT_PAIR):
        fail(f"the output pair {OUTPUT_PAIR} is not in the netlist")
    figs.append(("ob_vcb_min_v", pick(ob_rows, 1, min)))
    if lv_rows:
        figs += [
            ("lv_vds_max_v", pick(lv_rows, 0, max)),
            ("lv_vds_min_v", pick(lv_rows, 1, min)),
            ("lv_vgs_max_v", pick(lv_rows, 2, max)),
        ]
    for name, (val, dev) in figs:
        print(f"{name} = {val:.4f}")
        print(f"  set by {dev}")
    print(f"vce_devices = {len(npn)}")
    print(f"lv_devices = {len(lv)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

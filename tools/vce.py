#!/usr/bin/env python3
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROG = "vce.py"
NPN = "npn13g2"
LV = ("sg13_lv_nmos", "sg13_lv_pmos")
# conduction thresholds: ic an emitter, lv drain current (mirrors run near 2 uA/um)
CONDUCTING_IC = 10e-6
CONDUCTING_ID = 1e-6
# the output pair, whose base current is the droop, has its own vcb rule
OUTPUT_PAIR = ("xdut.xob.xq1", "xdut.xob.xq2")

# the architecture's device rules
VCE_RULE = 1.5
VCB_MIN = -0.2
OUTPUT_PAIR_VCB = -0.1
VEB_REV_MAX = 0.9
IC_PEAK_MA = 2.5
LV_VDS_MAX = 1.5
LV_VDS_MIN = 0.3
LV_VGS_MAX = 1.5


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


def stimulus(netlist, header):
    b = os.path.join(ROOT, "benches")
    return [
        "beiholdstage vce: device rules over a clocked full-scale run",
        "* the amplitude before the header, so that signoff sim --at amp=X sets it",
        ".param amp=0.4",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'cells', 'tha_top.spice')}",
        f".include {b}/adc_load.spice",
        f".include {b}/conditions.spice",
        f".include {b}/clock.spice",
        ".param vcm={vdd-1.25} fin={61e9/128}",
        "Vsp sp 0 dc {vcm} sin({vcm} {amp} {fin})",
        "Vsn sn 0 dc {vcm} sin({vcm} {-amp} {fin})",
        ".options method=gear reltol=1e-4 rshunt=1e12",
    ]


def probes(devices, tran):
    out = [".control"]
    saves = set()
    for kind, name, nodes, _ in devices:
        saves.update(v(n) for n in nodes if n != "0")
        if kind == "npn":
            saves.add(f"@q.{name}.qnpn13g2[ic]")
        else:
            saves.add(f"@n.{name}.n{kind}[ids]")
    out.append("save " + " ".join(sorted(saves)))
    out.append(tran)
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
    return out


def devices_of(netlist):
    subckts = read_subckts([netlist, os.path.join(ROOT, "cells", "tha_top.spice")])
    if "tha_top" not in subckts:
        fail("no tha_top subcircuit")
    netmap = {p: p for p in subckts["tha_top"][0]}
    netmap["gnd"] = "0"
    devices = walk(subckts, "tha_top", "xdut", netmap, [])
    if not any(d[0] == "npn" for d in devices):
        fail("no npn13G2 found under tha_top")
    return devices


def simulate(run, name, lines, devices):
    """Run one deck; (npn rows, lv rows), each (device, figures)."""
    path = os.path.join(run, name + ".sp")
    with open(path, "w") as f:
        f.write("\n".join(lines))
    log = os.path.join(run, name + ".log")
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
    return npn_rows, lv_rows


def pick(items, idx, best):
    k, x = best(items, key=lambda kv: kv[1][idx])
    return x[idx], k


def report(figs, outside):
    for name, (val, dev) in figs:
        print(f"{name} = {val:.4f}")
        print(f"  set by {dev}")
    print("\n".join(outside) if outside else "  every device inside the rules")


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    header = os.environ.get("SIGNOFF_HEADER")
    run = os.environ.get("SIGNOFF_DIR", ".")
    if not netlist or not header:
        fail("SIGNOFF_NETLIST and SIGNOFF_HEADER must be set (run it as a sign-off command bench)")
    devices = devices_of(netlist)
    # 10 ns of settling, then 21 ns of the full-scale sine
    lines = stimulus(netlist, header) + probes(devices, "tran 5p 31n 0 5p")
    npn_rows, lv_rows = simulate(run, "vce", lines, devices)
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
    outside = []
    for k, x in npn_rows:
        vcb_rule = OUTPUT_PAIR_VCB if k in OUTPUT_PAIR else VCB_MIN
        for what, val, bad, rule in (("vce", x[0], x[0] > VCE_RULE, f"at most {VCE_RULE}"),
                                     ("vcb", x[1], x[1] < vcb_rule, f"at least {vcb_rule}"),
                                     ("veb reverse", x[2], x[2] > VEB_REV_MAX, f"at most {VEB_REV_MAX}"),
                                     ("ic an emitter", x[3], x[3] > IC_PEAK_MA, f"at most {IC_PEAK_MA} mA")):
            if bad:
                outside.append(f"  outside a rule: {k} {what} {val:.4f} ({rule})")
    for k, x in lv_rows:
        for what, val, bad, rule in (("vds", x[0], x[0] > LV_VDS_MAX, f"at most {LV_VDS_MAX}"),
                                     ("vds floor", x[1], x[1] < LV_VDS_MIN, f"at least {LV_VDS_MIN}"),
                                     ("vgs", x[2], x[2] > LV_VGS_MAX, f"at most {LV_VGS_MAX}")):
            if bad:
                outside.append(f"  outside a rule: {k} {what} {val:.4f} ({rule})")
    report(figs, outside)
    print(f"vce_devices = {sum(d[0] == 'npn' for d in devices)}")
    print(f"lv_devices = {sum(d[0] != 'npn' for d in devices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

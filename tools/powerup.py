#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vce  # noqa: E402
from vce import ROOT, devices_of, fail, pick, probes, report, simulate  # noqa: E402

vce.PROG = "powerup.py"

# the process's limits, which hold at any instant of a ramp: bvceo (the
# specification's 1.6 V), icmax, bvdss and the lv gate's largest vgs
VCE_LIMIT = 1.6
IC_LIMIT_MA = 3.5
VDS_LIMIT = 2.0
VGS_LIMIT = 1.65
VEB_LIMIT = 1.0
# 100 ns, faster than a regulator brings a supply up
RAMP = 100e-9
# every line a sink's gate sits on
LINES = ["reference", "main_line", "switch_line", "clock_line", "output_line"]


def head(netlist, header):
    return [
        "beiholdstage powerup: device limits over a supply ramp",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'cells', 'tha_top.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'adc_load.spice')}",
        "Iref vcc iref 100u",
        "Xdut vcc 0 inp inn clkp clkn iref outp outn tha_top",
        "Xadc vcc 0 outp outn g gb adc_load",
        "Rsp sp inp 50",
        "Rsn sn inn 50",
        "Rcp cp clkp 50",
        "Rcn cn clkn 50",
    ]


def ramp(netlist, header):
    # the reference is on from the first instant, so the sinks pull while the
    # levels above them come up; the sinks' drains rise with the supply and
    # their gate-drain charge lifts the reference line, which is why a fast
    # ramp is the hard case; driver, clock and adc gate hang from the ramping
    # supply and stop at ground
    return head(netlist, header) + [
        f".param fin={{61e9/128}} ramp={RAMP}",
        "V1 vcc 0 pwl(0 0 {ramp} {vdd})",
        "Bsp sp 0 v = max(v(vcc) - 1.25 + 0.4*sin(2*pi*fin*time), 0)",
        "Bsn sn 0 v = max(v(vcc) - 1.25 - 0.4*sin(2*pi*fin*time), 0)",
        "Vck ck 0 pulse(0.15 -0.15 {0.5n-20.833p} 41.667p 41.667p {0.5n-41.667p} 1n)",
        "Bcp cp 0 v = max(v(vcc) - 0.75 + v(ck), 0)",
        "Bcn cn 0 v = max(v(vcc) - 0.75 - v(ck), 0)",
        "Vgate gate 0 pulse(0 1 0.51n 20p 20p 410p 1n)",
        "Bg g 0 v = v(vcc)*v(gate)",
        "Bgb gb 0 v = v(vcc)*(1 - v(gate))",
        ".options method=gear reltol=1e-4 rshunt=1e12",
    ]


def static(netlist, header, sign):
    # the slow limit: the supply swept up from 0 V in static track with the
    # input at one full-scale peak, so each point starts from the state below
    # it, as a slow start would (finding Q1); a static hold has no level
    # (finding R5), so hold phases are the ramp run's
    return head(netlist, header) + [
        "V1 vcc 0 {vdd}",
        f"Bsp sp 0 v = max(v(vcc) - 1.25 {sign} 0.4, 0)",
        f"Bsn sn 0 v = max(v(vcc) - 1.25 {'-' if sign == '+' else '+'} 0.4, 0)",
        "Bcp cp 0 v = max(v(vcc) - 0.6, 0)",
        "Bcn cn 0 v = max(v(vcc) - 0.9, 0)",
        "Vg g 0 0",
        "Bgb gb 0 v = v(vcc)",
        ".options method=gear reltol=1e-4 rshunt=1e12",
    ]


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    header = os.environ.get("SIGNOFF_HEADER")
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not netlist or not header or not vdd:
        fail("SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_VDD must be set (run it as a sign-off command bench)")
    devices = devices_of(netlist)
    stop = RAMP + 60e-9
    settle = []
    for line in LINES:
        settle += [
            f"meas tran {line}_end find v(xdut.xbias.{line}) at={stop:.4g}",
            f"meas tran {line}_before find v(xdut.xbias.{line}) at={stop - 10e-9:.4g}",
            f"let {line}_mv = 1000*abs({line}_end - {line}_before)",
            f'echo "LINE_DRIFT_MV {line} $&{line}_mv"',
        ]
    cases = [("ramp", ramp(netlist, header), f"tran 5p {stop:.4g} 0 5p")]
    for sign in ("+", "-"):
        cases.append((f"static_track_{'pos' if sign == '+' else 'neg'}",
                      static(netlist, header, sign), f"dc V1 0 {vdd} {float(vdd) / 150:.6g}"))
    worst = {}
    for name, lines, analysis in cases:
        body = probes(devices, analysis)
        if name == "ramp":
            body = body[:-3] + settle + body[-3:]
        npn_rows, lv_rows = simulate(run, "powerup_" + name, lines + body, devices)
        for k, x in npn_rows + lv_rows:
            kind = "npn" if any(k == r[0] for r in npn_rows) else "lv"
            old = worst.get(k)
            if old is None:
                worst[k] = (kind, list(x), [name] * len(x))
            else:
                for i, val in enumerate(x):
                    better = val < old[1][i] if (kind == "npn" and i == 1) or (kind == "lv" and i == 1) else val > old[1][i]
                    if better:
                        old[1][i], old[2][i] = val, name
    log = open(os.path.join(run, "powerup_ramp.log")).read()
    drift = {}
    for row in log.splitlines():
        w = row.split()
        if len(w) == 3 and w[0] == "LINE_DRIFT_MV" and w[1] in LINES:
            drift[w[1]] = float(w[2])
    if sorted(drift) != sorted(LINES):
        fail("the ramp run printed no drift for " + ", ".join(x for x in LINES if x not in drift))
    npn_rows = [(k, v[1]) for k, v in worst.items() if v[0] == "npn"]
    lv_rows = [(k, v[1]) for k, v in worst.items() if v[0] == "lv"]
    case = {k: v[2] for k, v in worst.items()}
    figs = [
        ("pu_vce_max_v", pick(npn_rows, 0, max)),
        ("pu_veb_rev_max_v", pick(npn_rows, 2, max)),
        ("pu_ic_peak_ma", pick(npn_rows, 3, max)),
        ("pu_lv_vds_max_v", pick(lv_rows, 0, max)),
        ("pu_lv_vgs_max_v", pick(lv_rows, 2, max)),
    ]
    figs = [(n, (val, f"{dev} ({case[dev][{'pu_vce_max_v': 0, 'pu_veb_rev_max_v': 2, 'pu_ic_peak_ma': 3, 'pu_lv_vds_max_v': 0, 'pu_lv_vgs_max_v': 2}[n]]})"))
            for n, (val, dev) in figs]
    outside = []
    for k, x in npn_rows:
        for i, what, bad, rule in ((0, "vce", x[0] > VCE_LIMIT, f"at most {VCE_LIMIT}"),
                                   (2, "veb reverse", x[2] > VEB_LIMIT, f"at most {VEB_LIMIT}"),
                                   (3, "ic an emitter", x[3] > IC_LIMIT_MA, f"at most {IC_LIMIT_MA} mA")):
            if bad:
                outside.append(f"  outside a limit: {k} {what} {x[i]:.4f} ({rule}, {case[k][i]})")
    for k, x in lv_rows:
        for i, what, bad, rule in ((0, "vds", x[0] > VDS_LIMIT, f"at most {VDS_LIMIT}"),
                                   (2, "vgs", x[2] > VGS_LIMIT, f"at most {VGS_LIMIT}")):
            if bad:
                outside.append(f"  outside a limit: {k} {what} {x[i]:.4f} ({rule}, {case[k][i]})")
    report(figs, outside)
    # the slowest line: over 1 mV in the last 10 ns means the run ended
    # before the circuit came up
    slowest = max(LINES, key=lambda x: drift[x])
    print(f"pu_line_drift_mv = {drift[slowest]:.4f}")
    print(f"  set by {slowest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

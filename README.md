# beiholdstage

beiholdstage is a 1 GS/s differential bipolar track-and-hold on IHP SG13G2,
built from npn13G2 transistors, sg13_lv mirrors, rppd/rsil resistors and
cap_cmim capacitors. It is the input stage of a 10-bit lidar time-of-flight
ADC: it takes 0.8 Vppd from a 2 x 50 ohm driver, holds it on 0.8 pF for the
0.5 ns hold phase, and drives the ADC's sampling switch and 200 fF. Its main
figure is hold-mode HD3 of -50 dBc at 0.8 Vppd and 476.5625 MHz. One
technique carries it: a degenerated input pair whose cubic term a crossed,
less degenerated pair cancels, sized by a junction-by-junction perturbation
analysis and set at full scale by a large-signal sweep.

This is the first cut: every block as transistors at the typical corner, every
bench of the specification, and the sign-off run over all five corners. The
drawn core, the corners' closure and the SystemVerilog model are not built
yet; signoff/pending lists them.

## Block diagram

```
                 vcc (3.3 V +/-10 %)
 inp ─┬─ 2 x 50 Ω ─┐  tha_core                                         tha_outbuf
 inn ─┘            │  tha_inbuf:                 2 x tha_sef:           degenerated pair,
                   └─ main pair (3 mA a side) ─► RL nodes ─ RB ─► QF ─┬─ Ch 0.8 pF ─► CM-held loads, ─► outp ─ ADC TG + Cs
                      + crossed comp pair        (cascodes   (switched │  hp / hn       followers on a       outn
                        (0.54 mA a side)          on vcas)   follower) │                rail, 0.6 pF shunts
                                                  Q_t / Q_h + cascode ─┘
 clkp ─┐  tha_clkbuf: pair ─► followers (+ rppd drop, speed-up cap) ─► ck_t / ck_h ─► steering pairs
 clkn ─┘
 iref ─►  tha_bias: sg13_lv mirrors (cascoded where a port sits high) ─► one sink per tail or follower, vcas, vcas_h
```

The cells, one block a file, in cells/: tha_inbuf and tha_sef (inside
tha_core, the block to be drawn), tha_clkbuf, tha_outbuf, tha_bias, and
tha_top, the whole circuit with wire-load estimates (Cw_*), which every bench
includes. Each device carries the reason for its size beside it.

## Results

Schematic netlist. Every figure here is from one run: `signoff run
signoff/beiholdstage.toml` on commit 4383216 (the circuits as they stand;
later commits change comments, documents and how two runs of the core are
written, not a circuit; CI repeats the run on every commit), in CI's clean clone, 11 min
20 s on 8 cores for the whole CI; its report is
build/signoff/beiholdstage/report.json and spec/table.md. Worst means the
worst of the five corners; mismatch rows run at typ with fixed seeds.

| row | limit | typ | worst corner | source |
|---|---|---|---|---|
| hold-mode HD3, 0.8 Vppd, 476.5625 MHz | <= -50 dBc | -62.4 dBc | -55.0 dBc (slow_hot) | schematic |
| HD3 under mismatch, 10 samples | <= -50 dBc | worst -60.2 dBc | (typ only) | schematic |
| HD3 stretch at typ | <= -60 dBc | -62.4 dBc, met | | schematic |
| track-mode -3 dB bandwidth | >= 3 GHz | 4.78 GHz, no peaking | 3.85 GHz (slow_hot) | schematic |
| hold-mode feedthrough | <= -30 dB | -57.8 dB | -54.6 dB (fast_hot) | schematic |
| feedthrough under mismatch, 20 samples | <= -30 dB | worst -52.1 dB | (typ only) | schematic |
| droop over 0.5 ns, full scale | <= 3 mV | 0.72 mV | 1.55 mV (slow_hot) | schematic |
| droop under mismatch, 30 samples | <= 3 mV | worst 2.43 mV | (typ only) | schematic |
| largest npn13G2 Vce | <= 1.6 V | 1.538 V | 1.653 V (fast_cold): unmet, pending | schematic |
| power | <= 100 mW at typ | 83.1 mW | | schematic |
| SNR estimate (stretch) | >= 58 dB | 49.6 dB | 48.4 dB (fast_hot): unmet, stretch | schematic |
| model agreement | <= 3 dB | not built | | pending |
| core area | reported | not drawn | | pending |

The project's own rows (same run): the core alone in track (finding R8),
-84.0 dBc at full scale and -82.0 dBc at half scale at typ, -73.2 dBc at
worst (fast_hot), against the input buffer's -64 dBc allocation; the device
rules of the architecture, all met at typ (Vcb -0.197 V, output pair's Vcb
-0.094 V, peak 1.99 mA an emitter, lv Vds 0.44 to 1.12 V, lv Vgs at most
0.76 V) and missed at the cold corners by Vce, Vcb and the lv floor, each on
the pending list with its figure.

## What it needs

- `signoff`, the sign-off command of this machine: it runs every bench at
  every corner and judges the rows. Only its last line SIGNOFF PASS is signed
  off; SIGNOFF OPEN means all that failed is on signoff/pending, which this
  first cut still has.
- ngspice (45 here), the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`),
  python3 with numpy, and pytest (CI installs it).

## The two commands

On a fresh machine, from the project's root:

    make sim     # the main job: the hold-mode HD3 bench at typ, printing its FFT figures
                 # (about 6 minutes on 8 cores: the typ run and its row's 10 mismatch samples)
    make test    # what CI runs (.ci/run): the FFT's tests, then signoff run, then signoff/pending

`make test` fails when the sign-off's verdict is SIGNOFF FAIL or ERROR.
`make tables` regenerates the sizing tables and the design scripts' outputs.

## Where things are

| folder | holds |
|---|---|
| cells/ | the hand-written SPICE cells |
| benches/ | the ngspice decks of the rows, with the shared bench conditions, clock and ADC load |
| tools/ | fft.py (held-output FFT, the hd3 bench's post), vce.py (the device-rule command bench), the posts of the droop, feedthrough and core benches, and wrdata.py, their shared record reader |
| design/ | ft_table.py, gmid_table.py (sizing tables, CSVs generated and committed), inbuf_perturbation.py, hd3_budget.py, hold_cap.py, each with its generated CSV |
| tests/ | pytest tests of the FFT; tests/cases/ the inputs the project writes |
| signoff/ | the configuration, the locked limits (an unchanged copy of the specification's locked table) and pending |
| docs/ | review.md (findings R1 to R10 and their runs), failures.md (each design failure, cause, fix) |
| doc/ | design_review.rst (the cases of the second review of the plan) |

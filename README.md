# beiholdstage

beiholdstage is a 1 GS/s differential bipolar track-and-hold on IHP SG13G2,
built from npn13G2 transistors, sg13_lv mirrors, rppd and rsil resistors and
cap_cmim capacitors. It is the input stage of a 10-bit lidar time-of-flight
ADC: it takes 0.8 Vppd from a 2 x 50 ohm driver, holds it on 0.8 pF for the
0.5 ns hold phase, and drives the ADC's sampling switch and 200 fF. Its main
figure is hold-mode HD3 of -50 dBc at 0.8 Vppd and 476.5625 MHz. One
technique carries it: a degenerated input pair whose cubic term a crossed,
less degenerated pair cancels, sized by a junction-by-junction perturbation
analysis and set at full scale by a large-signal sweep.

The core (tha_inbuf and the two switched followers) is drawn by one gdstk
script, checked by the kit's DRC and LVS, and extracted; every row of the
sign-off runs on the extracted core, and the other blocks on their
schematics. A real-number SystemVerilog model under Verilator, fitted from
the blocks' own runs, gives the HD3 and SFDR over input frequency and
amplitude, and doc/datasheet.md is the datasheet. The locked power-up row
(vce_powerup), the project's two other power-up rows and the memory after a
step at the cold corners are not met; signoff/pending lists them with their
figures, and doc/failures.md (F43 to F45) holds the mends that were tried
and why none is in the cells.

## Block diagram

```
                 vcc (3.3 V +/-10 %)
 inp ─┬─ 2 x 50 Ω ─┐  tha_core (drawn)
 inn ─┘            │  tha_inbuf                           2 x tha_sef                    tha_outbuf
                   └─ main pair, 16 + 16 emitters ─► cascodes ─► RL ─ RB ─► QF ─ Rs ─┬─ Ch 0.8 pF ─► degenerated pair, ─► outp ─ ADC gate + Cs
                      + crossed comp pair, 2 + 2,     8 + 8     83 Ω  197 Ω        │   hp / hn      collector level     outn
                        40 fF on its emitters                                      │                from the bases,
                      bleed 783 Ω from vcc                                         │                CM loop, followers,
                                                       Q_t / Q_h + cascode Q_hc ───┘                780 Ω between outputs
                                                       (bypass keeps Q_hc on)
 clkp ─┐  tha_clkbuf: pair ─► followers (+ rppd drop, speed-up cap) ─► ck_t / ck_h ─► steering pairs
 clkn ─┘
 iref ─►  tha_bias: sg13_lv mirrors (cascoded where a port sits high) ─► one sink a tail or follower, vcas, vcas_h
```

One block a file in cells/: tha_inbuf and tha_sef (inside tha_core),
tha_clkbuf, tha_outbuf, tha_bias, and tha_top, the whole circuit with the
wire loads between blocks, which every bench includes. Each device carries
the reason for its size beside it.

![The drawn core, 24424 um2 (run B below): termination and its centre-tap
capacitor at the bottom, the pair rows, the cascodes and loads, the hold
capacitor array with the two switched followers on either side and each
follower's base resistor beneath it, the supply rail at the top](doc/layout.png)

## Results

Every figure below comes from the CI run of commit a6a41e7 in a clean clone:
`signoff run signoff/beiholdstage.toml` (run A: the whole circuit with the
extracted core and the other blocks' schematics) and `signoff run
signoff/tha_core.toml` (run B: the drawn core alone, extracted), with the
mismatch rows at typ under fixed seeds. Run A covers the five corners of the
specification and slow_hot_wcs, ss at 2.97 V and 85 C with the rppd, the MIM
and the npn13G2 all at wcs, which the project adds because the drawn core's
wiring sets the track bandwidth there (Design failures, F46). Its cells are
those of ae4c90b; e5a1a02 redraws the core, and a6a41e7 moves the bypass
resistors' via columns (Design failures, F47). That CI took 22 min 32 s on
8 cores. Run C is `make crossed` on the circuits of ae4c90b: the schematic at
eight crossings of the specification's ranges, outside CI. Run D is the
power row on the schematic, as the specification binds it (`make datasheet`
on a6a41e7). doc/datasheet.md gives every row with its minimum, typical and
maximum over the corners, and the model's curves. Margin is the distance
from the worst figure to the limit.

| row | limit | typ | worst (corner) | margin | source | run |
|---|---|---|---|---|---|---|
| hold-mode HD3, 0.8 Vppd, 476.5625 MHz | at most -50 dBc | -67.1 dBc | -55.9 dBc (slow_hot) | 5.9 dB | extracted core | A |
| HD3 under mismatch, 10 samples | at most -50 dBc | | -64.8 dBc (typ) | 14.8 dB | extracted core | A |
| HD3 stretch at typ | at most -60 dBc | -67.1 dBc | | 7.1 dB | extracted core | A |
| track-mode -3 dB bandwidth | at least 3 GHz | 4.29 GHz | 3.08 GHz (slow_hot_wcs) | 2.6 % | extracted core | A |
| hold-mode feedthrough | at most -30 dB | -63.6 dB | -49.5 dB (slow_hot) | 19.5 dB | extracted core | A |
| feedthrough under mismatch, 20 samples | at most -30 dB | | -57.7 dB (typ) | 27.7 dB | extracted core | A |
| droop over 0.5 ns, full scale | at most 3 mV | 0.72 mV | 1.38 mV (slow_hot) | 1.62 mV | extracted core | A |
| droop under mismatch, 30 samples | at most 3 mV | | 1.13 mV (typ) | 1.87 mV | extracted core | A |
| largest npn13G2 Vce | at most 1.6 V | 1.399 V | 1.464 V (fast_cold) | 0.136 V | extracted core | A |
| largest npn13G2 Vce over a 100 ns supply ramp and static sweeps from 0 V | at most 1.6 V | 1.913 V | 1.971 V (slow_cold) | unmet, pending | extracted core | A |
| common-mode loop phase margin | at least 60 deg | 79.1 deg | 73.7 deg (fast_cold) | 13.7 deg | extracted core | A |
| power | at most 100 mW at typ, on the schematic | 78.8 mW | | 21.2 mW | schematic (D); extracted core 78.8 mW (A) | D |
| SNR estimate (stretch) | at least 58 dB | 50.7 dB | 49.4 dB (fast_hot) | unmet, pending | extracted core | A |
| model agreement, HD3 at full scale | at most 3 dB at typ | 0.232 dB | | 2.8 dB | model and extracted core | A |
| core area, tha_core.area_um2 | reported | 24424 um2 | | | drawn core | B |

The project's own rows, all at the six corners of run A unless named:

| row | limit | typ | worst (corner) | margin |
|---|---|---|---|---|
| Vce, the architecture's design rule | at most 1.5 V | 1.399 V | 1.464 V (fast_cold) | 36 mV |
| lowest Vcb of a conducting npn13G2 | at least -0.2 V | -0.144 V | -0.184 V (fast_cold) | 16 mV |
| lowest Vcb of the output pair | at least -0.1 V | -0.027 V | -0.041 V (slow_hot) | 59 mV |
| largest reverse Veb | at most 0.9 V | -0.266 V | -0.212 V (fast_hot) | 1.11 V |
| peak collector current an emitter | at most 2.5 mA | 2.13 mA | 2.32 mA (fast_cold) | 0.18 mA |
| largest sg13_lv Vds | at most 1.5 V | 1.096 V | 1.460 V (fast_hot) | 40 mV |
| lowest Vds of a conducting sg13_lv | at least 0.3 V | 0.445 V | 0.359 V (slow_hot, slow_hot_wcs) | 59 mV |
| largest sg13_lv Vgs | at most 1.5 V | 0.723 V | 0.762 V (slow_hot) | 0.74 V |
| core_hd3, the core alone in track (run B at typ, slow_cold and fast_hot) | at most -64 dBc | -100.2 dBc | -70.9 dBc (fast_hot) | 6.9 dB |
| first held sample after a full-scale step | at most 0.5 LSB | 0.20 LSB | 1.48 LSB (fast_cold) | unmet, pending |
| Ic an emitter over the ramp | at most 3.5 mA | 4.01 mA | 4.30 mA (fast_cold) | unmet, pending |
| reference line settled after the ramp | at most 1 mV | 2.83 mV | 3.22 mV (fast_hot) | unmet, pending |
| model agreement, HD3 at 0.4 Vppd (typ) | at most 3 dB | 1.414 dB | | 1.6 dB |
| model SFDR at full scale, 54.7 to 492.2 MHz (typ) | at least 60 dB | 66.68 dB | | 6.7 dB |

The core row core_hd3 also runs in run A at all six corners: -75.3 dBc at
slow_hot, -76.4 dBc at fast_cold and -76.5 dBc at slow_cold and
slow_hot_wcs. The drawn core passes the kit's DRC with no error and LVS
with 113 devices and 14 ports matched, and 796 fF of wiring is extracted
(run B). The four faults are caught: the comp pair uncrossed by core_hd3
(-41.7 dBc at fast_hot), a hold capacitor unit on the other side's plate by
LVS (run B), the hold cascode left out by the vce bench (2.11 V at
fast_cold, run A), and the comp pair's tail mirror 20 % short by the
model's SFDR (52.6 dB, run A). At the eight crossed corners (run C) every
row held; the closest were vcb_min -0.196 V, vce 1.474 V, track_bw 3.72
GHz, core_hd3 -66.9 dBc (schematic) and droop 1.53 mV.

Three mends for power-up and memory were built and simulated, and none is
in the cells (doc/failures.md, F43 to F45). A bleed mirror that turns on
once the main sink saturates kept the input pair at 1.174 V over the ramp
and the sweeps at every corner on its own. Local reference lines, each with
its own diode, met the ramp's collector current at every corner (1.69 to
2.27 mA). Replica sinks for the output buffer brought the memory row to
0.885 LSB at fast_cold and 0.903 LSB at slow_cold. Each lost the operating
point at typ beside the others or in mismatch samples, and a bench that
cannot run fails the sign-off. The step bench prints the first held
sample's error split into the input buffer's, the followers' and the output
buffer's terms, and the datasheet gives the absolute maximum ratings.

## What it needs

- `signoff`, the sign-off command of this machine: it runs every bench at
  every corner on the extracted core and judges the rows. Only its last line
  SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on
  signoff/pending, which still holds the rows named above.
- ngspice (45 here), the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`),
  Verilator (5.046 here) and a C++ compiler for the model, python3 with
  numpy, gdstk for the layout script, matplotlib for the plots, and pytest;
  .ci/run installs what is missing.

## The two commands

On a fresh machine, from the project's root:

    make sim     # the main job: draws the core, then the hold-mode HD3 bench at typ with its FFT figures
    make test    # what CI runs (.ci/run): the layout, the FFT's and the model's tests, both sign-off runs, then signoff/pending

`make test` fails when either sign-off's verdict is SIGNOFF FAIL or ERROR.
`make model-sweep` runs the model bench at typ, then the model alone over
input frequency and amplitude (model/sweep.csv, doc/datasheet/model_sweep.png)
and the hd3 deck at nine points beside it (doc/datasheet/hd3_points.csv);
`make datasheet` draws the datasheet's curves. `make layout-png` redraws
doc/layout.png from the layout (it needs KLayout's Python module under
`$PYTHON_EXE`), `make tables` regenerates the sizing tables and the design
scripts' outputs, and `make crossed` runs the crossed corners.

## Where things are

| folder | holds |
|---|---|
| cells/ | the hand-written SPICE cells |
| layout/ | tha_core.py, the gdstk script of the drawn core, and layout_png.py, which draws doc/layout.png |
| benches/ | the ngspice decks of the rows, with the shared bench conditions, clock and ADC load |
| model/ | tha.sv, the real-number model, and main.cpp, its driver under Verilator; run.py, the model bench; sweep.py and points.py, the sweep and the transistor points of make model-sweep, and sweep.csv |
| tools/ | fft.py (the held output's FFT), vce.py and powerup.py (the device-rule command benches), step.py, loop.py, the posts of the droop, feedthrough and core benches, and datasheet.py, the datasheet's curves |
| design/ | the sizing tables and design scripts, each with its generated CSV, and the crossed corners |
| tests/ | pytest tests of the FFT and the model; tests/cases/ the inputs the project writes; tests/faults/ the deliberate test bugs of the faults |
| signoff/ | the two configurations, the locked limits (an unchanged copy of the specification's table) and pending |
| doc/ | datasheet.md with its curves in doc/datasheet/, design_review.rst (the review table), failures.md (each design failure, its cause, fix and attempts), layout.png |

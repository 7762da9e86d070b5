# beiholdstage datasheet

beiholdstage is a 1 GS/s differential bipolar track-and-hold on IHP SG13G2,
the input stage of the 10-bit ADC in a lidar time-of-flight receiver. It
tracks the input from a 2 x 50 ohm driver for half a clock period, holds it
on two cap_cmim capacitors for the other half, and drives the ADC's sampling
switch and capacitor. Its main figure is hold-mode HD3 at full scale, set by
a degenerated input pair whose third-order term a crossed compensating pair
cancels.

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

The core (the input buffer, both switched followers and the hold
capacitors) is drawn, with its matched pairs and capacitors common-centroid;
the clock buffer, the output buffer and the bias are schematics.

![The drawn core: termination and its centre-tap capacitor at the bottom,
the pair rows, the cascodes and loads, the hold capacitor array with the two
switched followers on either side, the supply rail at the top](layout.png)

## Pins

The pins are those of tha_top. Every level hangs from vcc.

| pin | direction | level | bench condition |
|---|---|---|---|
| vcc | supply | the supply, against gnd | one supply at the corner's voltage |
| gnd | supply | ground | the bench's ground |
| inp, inn | input | common mode VCC - 1.25 V | DC-coupled from a 50 ohm source each, into the on-chip termination |
| clkp, clkn | input | common mode VCC - 0.75 V, 0.6 Vppd differential | a 50 ohm source each; clkp above clkn is track, below is hold |
| iref | input | a current from vcc | an ideal current source |
| outp, outn | output | the held value is outp - outn | the ADC's sampling gate and capacitor on each side |

## Operating conditions

| condition | value |
|---|---|
| supply VCC | 3.3 V +/-10 % |
| temperature | -20 to 85 C |
| reference current | 100 uA from VCC into iref |
| input common mode | held by the driver within 50 mV of its level |
| input range | 0.8 Vppd differential at full scale, as a matched 100 ohm differential load would see it; each source's EMF is twice that |
| clock | 1 GHz, 50 % duty, trapezoidal with 25 ps 20-80 % edges |
| load, each side | a transmission gate of sg13_hv_nmos (W 20 um as 4 fingers, L 0.45 um) and sg13_hv_pmos (W 40 um as 8 fingers, L 0.5 um, bulk at VCC) from the output pin onto Cs = 200 fF to gnd |
| ADC gate | on 20 ps after each hold edge, off 50 ps before each track edge, with 20 ps edges from 0 to VCC; while it is off, an ideal 100 ohm switch joins the two Cs |
| start | in track; the clock stops in hold for at most 20 ns |

The held sample is outp - outn at the instant the ADC's gate turns off, once
a clock period. Figures hold at the specification's five corners and at
slow_hot_wcs, which the project adds since the drawn core's wiring sets the
track bandwidth there:

| corner | process | VCC | temperature | resistors, capacitors, npn13G2 |
|---|---|---|---|---|
| typ | tt | 3.3 V | 27 C | typical |
| slow_cold | ss | 2.97 V | -20 C | wcs, wcs, wcs |
| slow_hot | ss | 2.97 V | 85 C | wcs, bcs, wcs |
| fast_hot | ff | 3.63 V | 85 C | bcs, bcs, bcs |
| fast_cold | ff | 3.63 V | -20 C | wcs, wcs, wcs |
| slow_hot_wcs | ss | 2.97 V | 85 C | wcs, wcs, wcs |

## Absolute maximum ratings

Beyond these the process's own limits are passed: 1.6 V of npn13G2 Vce,
3.5 mA of collector current an emitter, 1.0 V of reverse Veb, 2.0 V of
sg13_lv Vds and 1.65 V of its Vgs. Each rating names the run that shows
it, on the circuits of 49c5418, every device probed over a clocked run.

| rating | value | what sets it | run |
|---|---|---|---|
| differential input at the pins | 1.0 Vppd | at 1.2 Vppd the output pair reaches 1.623 V of Vce at fast_cold and 1.614 V at slow_cold; at 1.0 Vppd the largest Vce is 1.540 V (fast_cold) | `signoff sim signoff/beiholdstage.toml vce --at amp=0.5` and `--at amp=0.6`, five corners |
| steady supply VCC | 4.0 V | the sinks take the excess: the largest sg13_lv Vds is 1.802 V at fast_hot, the largest Vce 1.479 V (fast_cold) | `signoff sim signoff/beiholdstage.toml vce --corner fast_cold,fast_hot --at vdd=4.0` |
| supply ramp | none shown | over a 100 ns ramp the input pair passes 1.6 V of Vce while it is off (1.972 V at slow_cold), and the output followers and the clock followers while the reference line is lifted (vce_powerup and pu_ic, unmet) | `signoff sim signoff/beiholdstage.toml powerup`, five corners |

The slow corners were not run at 4.0 V, since every device figure that
grows with the supply peaks at the fast ones.

The driver and the clock must be applied whenever VCC is. With the input
pins or the clock pins left open, the input buffer's comp pair or the clock
buffer's pair is held off with its collector at VCC, past 1.6 V of Vce.

## Electrical characteristics

The figures come from four runs. Run A is CI's `signoff run
signoff/beiholdstage.toml` in a clean clone of commit a6a41e7: every row at
the six corners on the extracted core and the other blocks' schematics,
with the mismatch rows at typ under fixed seeds. Run B is the same CI's
`signoff run signoff/tha_core.toml`, the drawn core alone. Run D is the
power row on the schematic, as the specification binds it. Run E is `make
model-sweep` at typ, which fits the model, sweeps it and runs the hd3 deck
beside it. Min and max are over the six corners, or over the samples of a
mismatch row, and the worst is the figure nearest its limit. The model rows
and power bind at typ alone. Rows marked unmet are listed at the end with
their attempts. The rows after the core area are the project's own.

<!-- table made by make datasheet (tools/datasheet.py --only table); edit above it -->

| row | limit | min | typ | max | worst at | source | run |
|---|---|---|---|---|---|---|---|
| hold-mode HD3, 0.8 Vppd, 476.5625 MHz | at most -50 dBc | -70.35 | -67.06 | -55.88 | slow_hot | extracted core | A |
| hold-mode HD3 under mismatch | at most -50 dBc | -69.95 | 10 samples, mean -66.82 | -64.75 | sample 2 | extracted core | A |
| track-mode -3 dB bandwidth | at least 3 GHz | 3.078 | 4.287 | 4.651 | slow_hot_wcs | extracted core | A |
| hold-mode feedthrough, 476.5625 MHz | at most -30 dB | -67.79 | -63.65 | -49.46 | slow_hot | extracted core | A |
| feedthrough under mismatch | at most -30 dB | -72.41 | 20 samples, mean -63.55 | -57.67 | sample 9 | extracted core | A |
| droop over the 0.5 ns hold phase, full scale | at most 3 mV | 0.6462 | 0.7198 | 1.376 | slow_hot | extracted core | A |
| droop under mismatch | at most 3 mV | 0.7114 | 30 samples, mean 0.8865 | 1.132 | sample 9 | extracted core | A |
| largest npn13G2 Vce, clocked at full scale | at most 1.6 V | 1.349 | 1.399 | 1.464 | fast_cold | extracted core | A |
| largest npn13G2 Vce over a supply ramp (unmet, pending) | at most 1.6 V | 1.835 | 1.913 | 1.971 | slow_cold | extracted core | A |
| output buffer's common-mode loop, phase margin | at least 60 deg | 73.65 | 79.06 | 81.82 | fast_cold | extracted core | A |
| power, clocked at full scale | at most 100 mW |  | 78.83 (schematic); 78.82 (extracted core) |  | typ | schematic | D; A |
| model against transistors, HD3 at full scale | at most 3 dB |  | 0.232 |  | typ | model and extracted core | A; E |
| HD3 at typ (stretch) | at most -60 dBc, stretch |  | -67.06 |  | typ | extracted core | A |
| SNR, estimated from .noise and kT/C (stretch) (unmet, pending) | at least 58 dB, stretch | 49.41 | 50.72 | 51.99 | fast_hot | extracted core | A |
| drawn core area, tha_core.area_um2 | reported |  | 24424 |  |  | drawn core | B |
| largest npn13G2 Vce, the architecture's rule | at most 1.5 V | 1.349 | 1.399 | 1.464 | fast_cold | extracted core | A |
| lowest Vcb of a conducting npn13G2 | at least -0.2 V | -0.1835 | -0.1438 | -0.1361 | fast_cold | extracted core | A |
| lowest Vcb of the output pair | at least -0.1 V | -0.0406 | -0.0267 | -0.0225 | slow_hot | extracted core | A |
| largest reverse Veb | at most 0.9 V | -0.3323 | -0.2659 | -0.2124 | fast_hot | extracted core | A |
| largest collector current an emitter | at most 2.5 mA | 2.045 | 2.128 | 2.317 | fast_cold | extracted core | A |
| largest sg13_lv Vds | at most 1.5 V | 1.039 | 1.096 | 1.46 | fast_hot | extracted core | A |
| lowest Vds of a conducting sg13_lv | at least 0.3 V | 0.3592 | 0.4448 | 0.5299 | slow_hot | extracted core | A |
| largest sg13_lv Vgs | at most 1.5 V | 0.6901 | 0.7231 | 0.7615 | slow_hot | extracted core | A |
| tha_core alone in track, HD3 at 0.8 Vppd | at most -64 dBc | -100.2 | -100.2 | -70.89 | fast_hot | extracted core alone | A |
| first held sample after a full-scale step (unmet, pending) | at most 0.5 LSB | 0.2019 | 0.2019 | 1.477 | fast_cold | extracted core | A |
| largest collector current an emitter over the ramp (unmet, pending) | at most 3.5 mA | 3.332 | 4.007 | 4.299 | fast_cold | extracted core | A |
| reference line's move in the ramp run's last 10 ns (unmet, pending) | at most 1 mV | 2.425 | 2.83 | 3.225 | fast_hot | extracted core | A |
| model against transistors, HD3 at 0.4 Vppd | at most 3 dB |  | 1.414 |  | typ | model and extracted core | A; E |
| model's SFDR at full scale, 54.7 to 492.2 MHz | at least 60 dB |  | 66.68 |  | typ | model | A; E |

## Curves

`make datasheet` draws each curve from its own simulation, and the line
beneath each plot names that run and its commit. The commit marked dirty,
9c98171, held beside the files that the same make runs wrote only edits to
the documents and the pending list, none of which a simulation reads.

![Track-mode response at the six corners](datasheet/track_bw.png)

The track-mode response from the input sources to outp - outn at the six
corners, against its gain at 10 MHz, with each corner's -3 dB bandwidth in
the legend.

![The held output through a full-scale step at typ](datasheet/step.png)

The held output through a full-scale step at typ with its held samples
marked, and below it each held sample's error against its settled value
after the step up and the step down.

![Hold-mode HD3 against input frequency](datasheet/hd3_fin.png)

Hold-mode HD3 at full scale against input frequency, the model's sweep
without its noise as a line and the transistor runs as markers.

![Hold-mode HD3 against amplitude](datasheet/hd3_amp.png)

Hold-mode HD3 against amplitude, the model's sweep without its noise as a
line at 477.5 MHz,
its nearest coherent point in 1024 samples, and the transistor runs at
476.5625 MHz as markers.

## Model

model/tha.sv is a real-number SystemVerilog model of the whole
track-and-hold, stepped at 1 ps under Verilator by model/main.cpp, which
feeds a coherent sine and writes the held output as tools/fft.py reads it.
With x the differential input at the pins (0.4 V peak at full scale), the
hold node h follows

    u = α1 x + τ1 dx/dt + α3 x³ + α5 x⁵ + α7 x⁷ + τ3 d(x³)/dt

through one pole at the hold node's track bandwidth. At the hold edge h
freezes and takes one draw of the noise; in hold it droops as dh/dt = -d h
and follows the input through the open switch at the feedthrough ratio.
The output stage and the ADC's gate then give the held sample

    y = g1 h + g3 h³ + g5 h⁵ + (k1 + k3 h²) s

with s the hold node's slope at the hold edge. The model bench
(model/run.py) fits every parameter at its corner from its own runs of the
blocks: the whole circuit with the clock static in track at seven
amplitudes from 0.2 to 1.0 Vppd for the α and τ terms, fitted on the hold
node's third-harmonic phasor so that each amplitude counts in dBc, and in
AC for the pole; the output stage with its bias, the clock buffer and the
ADC load, fed an ideal held input at three amplitudes, for the g and k
terms; a clocked run at full-scale DC for the droop; a static hold for the
feedthrough; and the snr deck for the noise. In the same run it runs the
hd3 deck at 0.8 and 0.4 Vppd and the model with its noise off, and prints
the agreement rows above. The parameters at typ (run E):

| parameter | value | unit |
|---|---|---|
| α1 | 0.45303 | |
| τ1 | -8.764 | ps |
| α3 | -0.0033 | 1/V² |
| α5 | -0.0068566 | 1/V⁴ |
| α7 | 0.16265 | 1/V⁶ |
| τ3 | -0.04831 | ps/V² |
| hold-node bandwidth | 4.542 | GHz |
| droop d | 7.407 | 1/µs |
| feedthrough | 6.579e-4 | |
| noise at the hold node | 373.9 | µV rms |
| g1 | 2.0448 | |
| g3 | -0.12012 | 1/V² |
| g5 | -0.33 | 1/V⁴ |
| k1 | 2.053 | fs |
| k3 | 0.8995 | ps/V² |

The input buffer's HD3 has a null near full scale and rises steeply above
it, which a cubic with a fifth-order term misses below full scale (Design
failures, F41); the seventh-order term follows it within 1.9 dB from 0.4 to
1.0 Vppd. At 0.2 Vppd, where both lie below -86 dBc, the model reads 3.0 dB
above the transistors (run E, in the curves above). The comp mirror set 20 % short or long moves both alike, and
the fault with it short is caught by the model's SFDR row (design review
table, R9).

![The model's SFDR over input frequency and amplitude](datasheet/model_sweep.png)

The model alone at typ over 19 coherent frequencies from 51.8 to 499.0 MHz
and ten amplitudes from 0.1 to 1.0 Vppd, 1024 held samples a point, with
its noise (dashed) and without (solid). The records are too long for the
transistors; model/sweep.csv holds every point.

## Not met

Each row below stays on the sign-off's pending list, with its best and
worst figures in run A and the design failure notes that hold its attempts.

| row | best | worst | limit | attempts |
|---|---|---|---|---|
| first held sample after a full-scale step | 0.20 LSB (typ) | 1.48 LSB (fast_cold) | at most 0.5 LSB | F33 (three), F35, F44 (four): the output buffer's own term follows its sinks' current between the cold corners; replica sinks reached 0.885 and 0.903 LSB there but lost the operating point at typ |
| largest npn13G2 Vce over a supply ramp | 1.835 V (fast_hot) | 1.971 V (slow_cold) | at most 1.6 V | F36 (four), F43 (four): the bleed pulls the input pair's collectors up while the pair is off; a bleed mirror held them at 1.174 V alone but lost the operating point at typ beside the local lines |
| largest collector current an emitter over the ramp | 3.33 mA (slow_hot) | 4.30 mA (fast_cold) | at most 3.5 mA | F36, F45 (four): a clock follower while the reference line is lifted; local lines met it but lost the operating point in mismatch samples at typ |
| reference line's move in the ramp run's last 10 ns | 2.42 mV (slow_cold) | 3.22 mV (fast_hot) | at most 1 mV | F36, F45: its 135 ns time constant outlasts the run |
| SNR estimate (stretch) | 52.0 dB (slow_cold) | 49.4 dB (fast_hot) | at least 58 dB | the noise is RB's and the buffer's, about 12 times 2kT/Ch (design/hold_cap.py) |

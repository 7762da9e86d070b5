# The project's review table

One line for each finding of the design review of the plan (round 1, R1 to
R10): the bench, run or test that covers it in this first issue, and its
result. Unless a line says otherwise, figures are from the sign-off run
`signoff run signoff/beiholdstage.toml` on commit 4383216 in CI's clean clone
(schematic, all five corners; report in build/signoff/beiholdstage/), here
called "the run".
"Scratch run" names a design run outside sign-off, with the same cells and
the kit's corner libraries, made by the scripts in design/ or by hand; the
line says which.

| id | finding | covered by | result | left for the next issue |
|---|---|---|---|---|
| R1 | Q_h over BVCEO in track | Q_h cascoded (Q_hc on vcas_h, tha_sef); vce bench (tools/vce.py) at every corner, printing the device that sets each figure | the run, typ: the largest Vce 1.538 V is Q_t's (rule 1.5 V by design, row 1.6 V); fast_cold 1.653 V and slow_cold 1.625 V, again Q_t: row missed there, pending. Q_h and Q_hc (vce bench, signoff sim on 4383216): Vce 1.14 and 1.47 V, Vcb -0.17 and -0.17 V at typ; at fast_cold Q_hc reaches Vce 1.60 V and Vcb -0.21 V | the switch's Vce at cold: Q_t's and Q_hc's Vce grow with the cold Vbe |
| R2 | one bias port fed two emitters | one sink a port (tha_bias: i_ckt, i_ckh, i_ofp, i_ofn apart); the hd3 bench prints ck_track_v, ck_hold_v, ck_swing_v | the run, typ: ck_t - ck_h = +0.312 V in track, -0.314 V in hold (0.308 to 0.344 V over the corners); track_bw 4.78 GHz and feedthrough -57.8 dB at typ, so the outputs are apart | |
| R3 | output pair at the edge of avalanche and saturation | the pair's collectors held 45 mV below a one-Vbe level by a common-mode loop (tha_outbuf); the droop bench prints each pair transistor's base current; row ob_vcb_min | the run: base currents 2.67 / 1.50 uA at typ (+full scale), 6.17 / 3.63 uA at slow_hot; droop 0.72 mV typ, 1.55 mV slow_hot; hd3 -62.4 dBc typ, -55.0 dBc slow_hot; the pair's Vcb -0.094 V typ, -0.120 V slow_cold (missed, pending); its Vce 1.41 V at typ and 1.52 V at fast_cold (vce bench, signoff sim on 4383216), over the 1.5 V design rule; the run's largest Vce at fast_cold is Q_t's | hd3 at slow_hot 7 dB worse than typ; the pair's Vcb at slow_cold and Vce at fast_cold |
| R4 | SNR counted kT/C alone | design/hold_cap.py (.noise of tha_core for Ch 0.4 to 3.2 pF); snr bench at every corner | hold_cap.py at typ: 0.8 pF gives 50.6 dB, 12 times 2kT/Ch, and 58 dB is not reached up to 3.2 pF; the run: snr_db 49.6 dB typ, 48.4 to 50.8 dB over the corners (stretch, unmet, on the pending list with its best figure) | levers: D, a hold current above the track current, the noise bandwidth |
| R5 | hold nodes have no level in a static hold | every deck starts in track; the feedthrough deck holds statically for 18 ns and prints its Vce maximum (QF, Q_t) and the common-mode sag of hp + hn | the run: ft_vce_max_v 1.443 V typ, 1.549 V fast_cold; sag 44 mV typ, 114 mV slow_hot over the 17.8 ns | |
| R6 | level windows without rppd, IS and driver tolerances; tail bounce | the vce bench prints lv_vds_min_v; hd3 at slow_cold; a scratch run of the hd3 deck with the driver's common mode 50 mV low; the tail-bounce term of design/inbuf_perturbation.py | the run: lv_vds_min 0.440 V typ, 0.288 V slow_cold on a switch tail sink (missed, pending); hd3 -65.1 dBc at slow_cold. Scratch run on c76076a, driver 50 mV low, 40 held samples fitted: -63.9 dBc typ, -65.4 dBc slow_cold. Tail bounce with the i_main sink's 8.8 mS at 2 fin: -82 dBc (perturbation script); tha_core in hold with the real bias against ideal sinks: -81.7 against -84.5 dBc (scratch run, Design failures, F2) | the sinks' windows at slow_cold |
| R7 | the switched follower rings | rsil damping in series with Ch, small RL + RB; track_bw prints peaking_db; vce prints ic_peak_ma | the run: peaking 0.0 dB at every corner (the gain is highest at 10 MHz); ic_peak 1.99 mA an emitter typ, 2.14 mA fast_cold (rule 2.5 mA), set by the clock follower; QF's own peak 1.07 mA an emitter typ, 1.18 mA fast_cold (vce bench, signoff sim on 4383216) | the down-step check at fast_cold is inside the vce bench's run; no separate step deck yet |
| R8 | the comp pair sized for the cubic null alone | design/inbuf_perturbation.py (perturbation null, then the static large-signal sweep at 0.8 Vppd); the core_hd3 bench at 0.8 and 0.4 Vppd over the five corners (row core_hd3, at most -64 dBc) | perturbation null at 0.99 mA of comp tail, full-scale sweep lowest at 1.08 mA (-93 dBc static), which the cells use; the run: core -84.0 / -82.0 dBc (full / half) typ, -73.2 / -77.4 dBc fast_hot; half scale moves by +2.0 to -6.3 dB, neither the 6 dB of a cubic residue nor the 12 dB of a fifth-order one, since the frequency-dependent terms of the follower and cascodes are of the same size | hd3 at fast_hot is -62.7 dBc in the run |
| R9 | one column of magnitudes for the HD3 split | design/hd3_budget.py: each stage's HD3 as a complex figure (alpha1, alpha3) at full scale and 476.5625 MHz, against the architecture's allocation; design/hd3_budget.csv | the script at typ on 4383216 (design/hd3_budget.csv): input buffer -76.6 dBc, SEF in track -77.2, output stage -67.0 (allocation -70: over by 3 dB, the largest term), sampling and kickback -73.9; held total -63.3 dBc from 40 held samples fitted, against -62.4 dBc from the run's 128-point FFT | the model's agreement (model_hd3), and its repeat with the comp ratio detuned, wait for the model |
| R10 | no arithmetic for CI's time | a sweep of the hd3 deck's reltol and largest step at typ and slow_cold (scratch runs, eight at once on 8 cores, CPU seconds from /usr/bin/time); the run's per-bench times | see below | |

## R10: the step, the tolerance and the CI budget

The sweep ran the hd3 deck on the cells as they stood between commits
ed05154 and c76076a: the output shunt capacitors in, but the hold drop still
0.75 V, vcas at VCC - 0.30 V and the output pair's collectors 75 mV below
their level. Eight runs at once on 8 cores, each one thread; hd3_dbc by
tools/fft.py:

| corner | reltol | largest step | hd3_dbc | CPU s |
|---|---|---|---|---|
| typ | 1e-4 | 1 ps | -61.846 | 293 |
| typ | 1e-4 | 2 ps | -61.796 | 165 |
| typ | 1e-4 | 5 ps | -61.824 | 103 |
| typ | 3e-4 | 5 ps | -61.653 | 87 |
| typ | 1e-3 | 2 ps | -61.644 | 147 |
| typ | 1e-3 | 5 ps | -61.387 | 80 |
| slow_cold | 1e-4 | 2 ps | -76.204 | 175 |
| slow_cold | 1e-4 | 5 ps | -76.573 | 104 |

Every point lies within 0.5 dB of the 1 ps reference at typ (the largest move
is 0.46 dB, reltol 1e-3 with 5 ps); 2 ps against 5 ps at slow_cold moves
0.37 dB. The decks use reltol 1e-4 and 5 ps (hd3, power, feedthrough, vce,
core_hd3) and 2 ps for droop, whose figure is a fraction of a millivolt.

The run's measured time per bench (each run's wall time, eight at once):

| bench | runs | mean s | run-seconds |
|---|---|---|---|
| hd3 | 15 (5 corners, 10 mismatch) | 128 | 1924 |
| droop | 35 (5, 30) | 49 | 1699 |
| feedthrough | 25 (5, 20) | 42 | 1054 |
| core_hd3 | 5 | 43 | 217 |
| vce | 5 | 32 | 162 |
| snr | 5 | 4 | 22 |
| power | 1 | 14 | 14 |
| track_bw | 5 | 1.6 | 8 |
| all | 96 | | 5100 |

With 30 % margin that is 6630 run-seconds: 14 minutes on 8 cores, 55 minutes
on 2, under the 60 minutes of the budget on 8 cores (the whole CI, tests
included, took 11 min 20 s).

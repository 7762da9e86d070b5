Design review table
===================

Each finding of the design review (round one, R1 to R10; phase two, P1 to
P5; phase three, Q1 to Q5; the second pass on power-up and memory, U1 to
U5), each case of the second review (S1 to S3), each finding of the third
round (T1 to T5), the bandwidth fault at slow_hot_wcs (W1), the power
sequence (W2) and the Metal2 space (W3) has one line: the failing case, its
severity, the fix or the reason for none, and the test or run that covers
it. Severity is high where a limit or a device rule fails, medium where a
margin or a figure is wrong, and low where only the records are.
Figures come from CI's run of commit bc66772 in a clean clone, whose
circuits are those of ae4c90b and whose figures match CI's runs of ae4c90b
and 2814a16: run A is ``signoff run signoff/beiholdstage.toml`` (every row
on the extracted core, the other blocks on their schematics, five corners,
mismatch at typ) and run B is ``signoff run signoff/tha_core.toml`` (the
drawn core alone). A figure that names no run is from run A, but for the
failing cases of U1 to U5, which are the review's own, worked by hand from
the project's measured figures. The design failure notes (F1 and so on)
hold each mend's attempts.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 30 32

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and result
   * - R1
     - Q_h over BVCEO in every track phase
     - high
     - Q_h cascoded by Q_hc on vcas_h; D cut to 0.43 V (RB 197 ohm); clock
       highs and vcas_h set from the windows (F9, F18)
     - vce bench, every corner, printing every device outside a rule: largest Vce 1.462 V at fast_cold against the 1.5 V rule, no device outside a rule at any corner; with Q_hc left out (a fault) 2.111 V, caught
   * - R2
     - one bias port fed two emitter followers
     - high
     - one sink a follower in tha_bias
     - hd3 bench prints ck_t - ck_h in each phase: +0.296 V in track and -0.297 V in hold at typ, 0.286 to 0.333 V over the corners
   * - R3
     - the output pair near avalanche cold and saturation hot
     - high
     - collector level taken from the pair's emitters plus one Vbe, a
       common-mode loop, one Nx=8 device a side, gain 2.0 (F26)
     - droop bench prints the pair's base currents; rows vce_rule and
       ob_vcb_min: base currents 2.33 and 1.27 uA at typ, 5.43 and 3.17 uA at slow_hot; droop 1.35 mV at slow_hot; the pair's Vcb at least -0.042 V (slow_hot)
   * - R4
     - SNR counted kT/C alone
     - medium
     - none within 0.8 pF: the noise is RB's and the buffers', about 12 times
       2kT/Ch, and 58 dB is not reached up to 3.2 pF (design/hold_cap.py)
     - snr bench, every corner: 51.0 dB at typ, 49.7 dB (fast_hot) to 52.3 dB (slow_cold), the stretch row unmet and listed
   * - R5
     - hold nodes without a level in a static hold
     - medium
     - every deck starts in track; no bench holds longer than 18 ns
     - feedthrough bench prints its Vce maximum and the common-mode sag:
       Vce at most 1.365 V (fast_cold); sag 37 mV at typ and 95 mV at slow_hot over the 18 ns
   * - R6
     - windows without rppd, IS and driver tolerances; tail bounce
     - high
     - driver common mode VCC - 1.25 V; windows recomputed; bounce in the
       perturbation script
     - row lv_vds_min at every corner: 0.445 V at typ, 0.359 V at slow_hot, the least; crossed corners (below)
   * - R7
     - the switched follower rings
     - medium
     - rsil of 5.7 ohm in series with Ch; QF three emitters
     - track_bw prints peaking, vce prints ic_peak: no peaking above the low-frequency gain at any corner; ic_peak 2.32 mA at fast_cold against 2.5 mA
   * - R8
     - comp pair sized for the cubic null alone
     - high
     - comp current set by the full-scale large-signal sweep, re-run for
       the sixteen-emitter pair (F20, F34); comp emitters' 40 fF for the
       drawn lanes (F37)
     - core_hd3 at 0.8 and 0.4 Vppd: run B, full and half scale: -93.7 and -79.9 dBc at typ, -71.3 and -75.3 dBc at fast_hot, -76.0 and -83.7 dBc at slow_cold. The comp current puts the null at full scale, so half scale can come out worse, not 12 or 24 dB better. A cubic residue falls 12 dB per
       halving of amplitude and a fifth-order one 24 dB, since HD3 relative
       to the fundamental goes as the square and the fourth power of the
       amplitude
   * - R9
     - the HD3 split as one column of magnitudes
     - medium
     - design/hd3_budget.py carries each stage's HD3 as a complex figure;
       the model carries a cubic on the slope in each stage and is fitted
       on the third harmonic's phasor (F41)
     - model_hd3 at typ, 0.34 dB (model -67.00 dBc, transistors -67.33);
       with the comp mirror at 28 fingers of 35 (-20 %) 0.35 dB (-52.65
       against -53.00) and at 42 (+20 %) 0.15 dB (-56.61 against -56.76);
       at 0.4 Vppd 1.76, 0.77 and 1.36 dB (run A, and signoff sim model at
       typ on two copies of 2814a16 with the mirror changed)
   * - R10
     - no arithmetic for CI's time
     - medium
     - reltol 1e-4 and 5 ps from a sweep in which hd3 moves under 0.5 dB
     - the whole CI on 8 cores: 18 min 58 s for the CI of ae4c90b; with the model bench 22 min 9 s for the CI of 801d116 and 26 min 32 s for that of 2814a16, each beside other runs; run times below
   * - P1
     - no vcas closes the input pair's Vcb window
     - high
     - bleed rppd of 783 ohm from vcc into each pair collector, eight
       cascodes a side, vcas VCC - 0.30 V (F17)
     - row vcb_min at every corner: -0.183 V at fast_cold on the input pair, -0.136 to -0.141 V at the other corners
   * - P2
     - Q_t's Vce against Q_h's Vcb; Q_hc's window hidden
     - high
     - D to 0.43 V, Q_hc four a side, the bypass rppd keeping Q_hc on in
       track, vcas_h VCC - 0.74 V (F18)
     - rows vce_rule and vcb_min; the vce bench lists every device outside
       a rule: Vce 1.462 V at fast_cold; nothing else outside a rule at any corner
   * - P3
     - the model's agreement fails on noise and a missing sampling term
     - medium
     - the agreement rows run with the model's noise off; the output
       stage is fitted in hold, clocked, with the ADC gate and its load,
       and carries a term on the hold node's slope for the sampling
     - model bench at typ (run A): noise off -67.00 and -74.56 dBc at 0.8
       and 0.4 Vppd; noise on (seed 1) -62.85 and -62.52 dBc, the noise bin
       above the HD3 at 0.4 Vppd as found; the slope term left out -66.99
       and -74.54 dBc, since the gate's kick lies in the output stage's
       cubic fitted in hold
   * - P4
     - memory after a full-scale step; the followers' heat
     - high
     - main pair sixteen emitters a side with Rm 121 ohm (F33, F34);
       resistor between the outputs for the followers (F28)
     - step bench and row step_first: 0.17 LSB at typ and 0.42 LSB at fast_hot; 0.62 (slow_hot), 0.90 (slow_cold) and 1.50 LSB (fast_cold) miss the 0.5 LSB, pending (F35)
   * - P5
     - odd counts cannot be common-centroid
     - medium
     - main pair 16 + 16, comp pair 2 + 2, cascodes 8 + 8, Ch 4 + 4 as
       A B A B over B A B A; the layout script asserts the centroids and the
       mirror
     - make layout; DRC, LVS and the core row on the drawing: no DRC error, LVS 103 devices and 14 ports matched, the asserts pass on every make layout (run B)
   * - S1
     - the output pair's load drop and a 2 Vbe shift do not fit
     - high
     - split load: rppd from vcc, a trimming pmos, a common-mode loop (F4,
       F5, F26)
     - row ob_vcb_min at every corner: -0.027 V at typ, -0.042 V at slow_hot, the least
   * - S2
     - a series rppd cannot keep the output sinks in the lv window
     - high
     - lv cascode whose gate follows the output (F12, F14)
     - rows lv_vds_max and lv_vds_min: largest Vds 1.460 V (fast_hot), least 0.359 V (slow_hot)
   * - S3
     - a cubic fitted at full scale mispredicts SFDR at other amplitudes
     - medium
     - none yet: the model is not built; its pending entry asks for a
       fifth-order term or an alpha3 table
     - core_hd3 prints full and half scale: see R8
   * - T1
     - power-up takes devices past their limits
     - high
     - none in the cells: a bleed mirror that turns on once the main sink
       saturates (F43) and local reference lines (F45) were built and met
       their parts alone, but each lost the operating point at typ in the
       whole circuit
     - powerup bench and rows vce_powerup, pu_ic, pu_settled: Vce 1.972 V (slow_cold), 4.30 mA an emitter (fast_cold), the line 3.22 mV off at the end (fast_hot), pending
   * - T2
     - memory between samples after a step
     - high
     - as P4; the cold corners stay open (F35, F44)
     - row step_first: see P4
   * - T3
     - the output buffer's common-mode loop had no stability shown
     - medium
     - dominant pole of 1 pF on the loop node
     - loop bench (a Middlebrook break at one node) and row loop_pm: 79.1 deg at typ, 73.6 deg at fast_cold, the least
   * - T4
     - droop under mismatch near its limit (2.43 mV of 3 mV)
     - medium
     - the switched followers' balance sets the spread (QF, Q_t, Q_h, RB,
       CFF); the bypass and D cut moved the spread down
     - droop_mismatch, 30 samples: worst of 30 samples 1.25 mV against 2.43 mV before; the spread is set by the switched followers, about 0.03 to 0.05 mV per 10 % of one device, the output pair 0.02 mV (scratch runs of the droop deck on the schematic of 2b305d1)
   * - T5
     - 0 V straps between ports and nets, which LVS refuses
     - low
     - nets named by their ports; no strap left in any cell
     - LVS of the drawn core; the cells hold no 0 V source
   * - Q1
     - a bleed slaved to a replica of the tail repeats the power-up fault:
       at 2.3 V of supply at slow_cold, input at a full-scale peak, the low
       side carries 0.83 mA against a 1.4 mA bleed and the pair sees about
       2.3 V
     - high
     - a bleed mirror that turns on once the main sink's drain passes about
       0.2 V (F43): the main pair at most 1.174 V over the ramp and the
       sweeps at every corner on its own branch, but with the local lines
       the operating point fails at typ, so it is not in the cells
     - powerup bench, its static sweeps run up from 0 V at either input
       peak, every device outside a limit printed; row vce_powerup, pending
       (see T1); the planted fault of the plain bleed waits for the mend
   * - Q2
     - a held swing near 0.8 Vppd reopens P1 and P2 beyond any split: at
       0.40 Vpp a side P2's sums reach 1.81 and 1.82 V against 1.70 V at
       fast_cold, P1 about -0.47 V against -0.40 V
     - high
     - none yet: the noise work grows the held swing only as far as P1 and
       P2 allow; open until it is done
     - vce bench at fast_cold and slow_cold on each noise attempt, printing
       Q_t, Q_h, Q_hc and the input pair with its cascode
   * - Q3
     - the output buffer cannot run at gain 1 with 0.8 Vppd at its input:
       its pair's Vce and Vcb windows sum to 1.68 to 1.76 V against 1.60 V,
       and its cubic grows five times
     - high
     - none yet: the output buffer keeps its gain near 2; open until the
       noise work is done
     - hd3 at slow_hot and typ, vce (ob_vcb_min, vce_rule) at the cold
       corners on each noise attempt
   * - Q4
     - the noise table and the levers' yield were misstated: shares added
       to 117 %, and the input stage alone caps the estimate near 56.9 dB at
       typ whatever the swing
     - medium
     - the plan's table corrected; design/noise_budget.py is the noise
       work's, open until it is done
     - design/noise_budget.csv at typ and fast_hot with each lever's
       simulated effect; snr at five corners on each attempt
   * - Q5
     - the memory lever tracked a corner that does not change where the
       row fails: the three failing corners all have rppd at wcs, and the
       output buffer's term is -0.66, +0.22 and +0.31 mV at slow_cold,
       slow_hot and fast_cold
     - high
     - none built: three attempts inside tha_outbuf (F44) moved the balance
       but not its slope against the sinks' current; behavioural sinks from
       a replica of the followers' and the pair's Vce flatten the output
       buffer's term, and the rest of the cold spread is the hold nodes',
       which the core's sinks set
     - step bench at five corners printing the split of F35 (the RL node's,
       the followers' and the output buffer's terms); row step_first,
       pending (see T2)
   * - U1
     - a reference line four times stiffer leaves 16 to 23 mV of lift and
       1.2 to 1.7 mV of drift after the ramp, and the powerup bench reads
       v(iref), which settles once the sinks leave it
     - high
     - none built: the line is to be sized from pu_settled (20 ns or less)
       and the bench to read every line a sink sits on; open until the
       second power-up pass
     - powerup bench at five corners with each line's lift and drift, and
       row pu_ic; pending with pu_settled
   * - U2
     - once on, a drain-sensed bleed is the fixed bleed of d580864, which
       moved step_first at typ from 0.27 to 0.69 LSB
     - high
     - none built: the bleed's current and resistance are to be chosen as
       memory levers by locating runs inside the P1, Vsd and HD3 windows
     - step bench at five corners with its split on each bleed attempt
   * - U3
     - making each memory term small cannot close fast_cold: the hold
       nodes' part alone is 1.19 LSB there
     - high
     - none built: memory is to be budgeted as two signed parts at each
       corner, the core's balance kept and the output buffer's term made
       to follow the same cause
     - step bench at five corners printing both parts; row step_first,
       pending (see T2)
   * - U4
     - the cuts named for CI leave it near 52 minutes against 30
     - medium
     - none built: each long deck's step and reltol are to be swept against
       a stated tolerance, with KLU in transient decks and the power-up
       fault on a short bench
     - CPU and wall time of each bench from a clean-clone CI log, before
       and after
   * - U5
     - a sense resistor under the main sink has 10 mV of room, and a plain
       pmos mirror into a new line sees 2.6 to 3.4 V
     - high
     - none built: the bleed is to sense the main sink's drain, and the
       mirror to keep a cascode on a level that does not relax in the ramp
     - vce bench (lv_vds_max, lv_vds_min) and pu_lv_vds_max over the ramp
   * - W1
     - track bandwidth 2.939 GHz at slow_hot_wcs, the hot all-wcs crossing
     - high
     - corner added; core redrawn, each RB under its follower (F46)
     - track_bw at six corners: 3.078 GHz at slow_hot_wcs (CI's run of
       e5a1a02)
   * - W2
     - with VCC up and the input or clock pins open, the comp pair or the
       clock pair is held off past 1.6 V of Vce
     - low
     - the datasheet's ratings: the driver and the clock applied whenever
       VCC is
     - none: every bench of the specification applies both sources
   * - W3
     - Metal2 0.21 um beside a 0.625 um stub over a 1.5 um run, against the
       kit's M2.e, at (-69.055, 146.82) and (69.055, 146.82)
     - high
     - each bypass via column 0.24 um from the collector stub (F47)
     - a KLayout space check of 0.24 um over runs of more than 1.0 um, run
       outside CI: none left. The sign-off's DRC passes either drawing

Crossed corners
---------------

``make crossed`` ran the shortest benches (vce, track_bw, core_hd3, droop) on
the schematic at the eight crossings of design/crossed_corners.toml, outside
CI, on the circuits of ae4c90b. Nothing failed. The closest figures:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - closest
     - crossing
   * - vce_rule
     - at most 1.5 V
     - 1.474 V
     - tt_slowhbt_fastres
   * - vcb_min
     - at least -0.2 V
     - -0.196 V
     - tt_fasthbt_slowres
   * - ob_vcb_min
     - at least -0.1 V
     - -0.061 V
     - tt_fasthbt_slowres
   * - lv_vds_min
     - at least 0.3 V
     - 0.387 V
     - ss_fastpass_cold
   * - lv_vds_max
     - at most 1.5 V
     - 1.379 V
     - ff_fastpass_cold
   * - track_bw
     - at least 3 GHz
     - 3.72 GHz
     - ff_slowpass_hot
   * - core_hd3
     - at most -64 dBc
     - -66.9 dBc
     - ff_slowpass_hot
   * - droop
     - at most 3 mV
     - 1.53 mV
     - ss_hot_high

R10: the step, the tolerance and CI's time
------------------------------------------

A sweep of the hd3 deck's reltol and largest step set the decks' accuracy.
It ran on the cells between commits ed05154 and c76076a, eight runs at once
on 8 cores, each one thread, hd3_dbc by tools/fft.py:

.. list-table::
   :header-rows: 1

   * - corner
     - reltol
     - largest step
     - hd3_dbc
     - CPU s
   * - typ
     - 1e-4
     - 1 ps
     - -61.846
     - 293
   * - typ
     - 1e-4
     - 2 ps
     - -61.796
     - 165
   * - typ
     - 1e-4
     - 5 ps
     - -61.824
     - 103
   * - typ
     - 3e-4
     - 5 ps
     - -61.653
     - 87
   * - typ
     - 1e-3
     - 2 ps
     - -61.644
     - 147
   * - typ
     - 1e-3
     - 5 ps
     - -61.387
     - 80
   * - slow_cold
     - 1e-4
     - 2 ps
     - -76.204
     - 175
   * - slow_cold
     - 1e-4
     - 5 ps
     - -76.573
     - 104

Every point lies within 0.5 dB of the 1 ps reference at typ, and 2 ps
against 5 ps at slow_cold moves 0.37 dB. The decks use reltol 1e-4 and 5 ps,
and 2 ps for droop, whose figure is a fraction of a millivolt.

In CI's run of ae4c90b each bench's runs took, from each run's own log:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - mean s
     - run-seconds
   * - hd3
     - 15 (5 corners, 10 samples)
     - 103
     - 1546
   * - droop
     - 35 (5, 30)
     - 54
     - 1880
   * - feedthrough
     - 25 (5, 20)
     - 32
     - 797
   * - step
     - 5
     - 103
     - 514
   * - core_hd3
     - 5
     - 101
     - 503
   * - snr
     - 5
     - 6
     - 31
   * - power
     - 1
     - 11
     - 11
   * - track_bw
     - 5
     - 1
     - 5

The command benches (vce, loop, powerup) keep no such log and are not
counted. The model bench, also a command bench, took 181 s at typ in CI's
run of 801d116 and 230 s in that of 2814a16 (its run folder's first and
last files), once for its rows and once more for the fault on its SFDR
row. The drawn core's run (run B: DRC, LVS, extraction, core_hd3 at three
corners and two faults) and the whole run together took 18 min 58 s of the
30 minutes on 8 cores; CI of f290397 took 20 min 31 s with the same figures.

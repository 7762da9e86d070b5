# Design failures

One note for each design failure met, with its cause and its fix. Attempts at
a missed limit are numbered, with what was changed and the figure after; the
run that made each figure is named.

## F1. Bias block: sg13_hv cascodes where only sg13_lv belongs

- Seen: the first cut of tha_bias put sg13_hv_nmos cascodes on i_ck, i_ofp
  and i_ofn, whose ports span more than one lv device's 0.3 to 1.5 V window
  over the corners.
- Cause: the specification's device list allows sg13_hv only in the bench's
  ADC load.
- Fix: small, dense sg13_lv_nmos cascodes on the ground-referenced line vcnl,
  with an rppd above the i_ck one. At typ every lv drain is inside its window
  (vce bench in the sign-off run of 4383216: 0.44 to 1.12 V). Over the corners the output followers' sinks still span more
  than one window (F12).

## F2. Input main sink: output conductance above its aim

- Seen: the i_main sink (sg13_lv_nmos, L 2 um) has 1.35 mS of output
  conductance and, at 2 fin, 8.8 mS of admittance (its drain capacitance),
  against an aim of 0.1 mS (finding R6 of the design review).
- Cause: the lv device's Early voltage stays under about 8 V at any length, and
  there is no headroom for a cascode at slow_cold.
- Effect measured, not assumed: tha_core in hold with ideal sinks gave
  -84.5 dBc on the hold nodes, with tha_bias -81.7 dBc (typ, 128 held samples,
  scratch runs of the core with an ideal clock). The perturbation script's
  estimate of the tail-bounce term is -82 dBc (design/inbuf_perturbation.py).
- Fix: none needed at typ; the term stays in the HD3 budget.

## F3. FFT hold check too tight for the feedthrough limit

- Seen: with a 1 % limit, the hold check of tools/fft.py refused a synthetic
  record whose hold-mode feedthrough sits at the specification's -30 dB.
- Cause: feedthrough moves the held output by 1.4 % of its rms over the 150 ps
  that the check looks back.
- Fix: the limit is 5 %; a swapped clock edge moves it by about 45 %, which
  the test of the swapped edge still catches.

## F4. Output buffer: collector level with an open-loop pmos bias

- Seen: the output pair's collectors moved by about +/-0.15 V over supply,
  sheet resistance and threshold corners, against a +/-35 mV window for
  Vcb >= -0.1 V and Vce <= 1.5 V (block runs of tha_outbuf with ideal sinks).
- Cause: the pmos current and the rppd loads do not track the pair's Vbe.
- Fix: a small common-mode loop holds the collectors 75 mV below the
  diode-connected level node; the pair's DC Vcb stays 0.23 to 0.26 V at every
  corner in those block runs.

## F5. Output buffer: pmos carrying the whole collector current

- Seen: HD3 of the output stage alone -62 dBc at full scale (block run).
- Cause: the pmos near triode at the low end of the collector swing.
- Fix: an rppd from vcc carries most of the current and the pmos only trims;
  -67.7 dBc after (block run at typ, 0.36 Vppd in).

## F6. Clock buffer: follower Vce at cold

- Seen: the low-phase clock follower reached Vce 1.55 V at -20 C.
- Cause: follower collectors straight on vcc.
- Fix: the followers' collectors share a rail 0.15 V below vcc (64 ohm, 600 fF).

## F7. Output buffer: rail diode stalls the solver

- Seen: ngspice stopped with "timestep too small" on one 16-emitter diode.
- Fix: two 10-emitter devices in parallel.

## F8. Hold-mode HD3 set by the ADC gate's turn-off charge

- Seen: hd3_dbc = -52.96 dBc at typ (signoff sim hd3 --corner typ, first whole
  circuit, before the fix), with the hold nodes themselves at -85 dBc.
- Cause: the held sample is read from outp - outn at the instant the ADC's
  gate turns off; the transmission gate's channel charge and gate coupling
  kick the outputs by about 13 % of the signal just then, and not linearly.
  Scratch runs at typ, 40 held samples fitted: the whole circuit -55.9 dBc;
  without the ADC load, or with its gate held on, -69 dBc; with self-heating
  off -56.9 dBc, so the kick, not the heat tail, sets it.
- Fix: 0.6 pF cap_cmim from each output to gnd in tha_outbuf, which takes the
  charge: -62.4 dBc in the same scratch run (0.3 pF -62.3, 1.0 pF -63.6,
  1.5 pF -64.8); track bandwidth 4.80 GHz with no peaking after.

## F9. The hold cascode Q_hc below its Vcb rule in hold

- Seen: vce bench at typ (signoff sim vce --corner typ), Vcb of Q_hc -0.35 V
  against the -0.2 V rule, at the start of each hold phase.
- Cause: in hold QF's base sits D below the RL node, which itself drops by
  i_sw RL and swings with the signal; at the hold edge the base undershoots a
  further 0.07 V while Q_h's tail settles. vcas_h cannot move: Q_h's own Vcb
  (-0.17 V) sits at the other side of the same window.
- Attempts (each figure from signoff sim vce --corner typ):
  1. D = 0.75 V (RB 417 ohm): Q_hc Vcb -0.350 V.
  2. D = 0.675 V (RB 367 ohm): -0.266 V.
  3. D = 0.60 V (RB 317 ohm): -0.181 V, met; Q_h -0.173 V. QF's forward Vbe
     in hold rises to about 0.39 V at 27 C, under 0.1 nA into Ch; hd3 at typ
     -63.0 dBc after (signoff sim hd3 --corner typ).

## F10. Input pairs and their cascodes share one Vcb window

- Seen: with vcas at VCC - 0.30 V, the input cascodes' Vcb reached -0.215 V
  in hold (RL node low by i_sw RL and the signal) while the input pairs sat at
  -0.171 V at the input peak (vce bench, typ).
- Cause: the two Vcb add up to the RL node's lowest level less a Vbe and the
  input's peak, -0.375 V at typ; vcas only shares it out.
- Fix: vcas at VCC - 0.32 V: -0.199 V at typ (vce bench). The sum stays
  -0.375 V, so the cold corners miss (-0.296 V at fast_cold in the sign-off
  run of 4383216): the sum itself has to grow, inside tha_core (F17).

## F11. Output pair's Vcb at typ with the clocked ADC load

- Seen: -0.122 V against -0.1 V (vce bench at typ) with the collectors held
  75 mV below their level node.
- Cause: the ADC gate's kick at the outputs adds to the collector swing.
- Fix: the common-mode loop's target at 45 mV below the node (RT1 2.3 k):
  -0.091 V at typ with the pair's Vce at most 1.41 V. The cost shows at
  fast_cold: the pair's Vce reaches 1.52 V there, over the 1.5 V design rule
  though under the 1.6 V row (vce bench, signoff sim at typ and fast_cold); the
  pair's whole window is closed in F26.

## F12. Output followers' sinks outside the lv window at fast_hot

- Seen: the second review's case 2 held. With an lv cascode on the fixed
  ground-referenced line vcnl, the cascode's Vds reached 1.691 V at fast_hot
  (sign-off run of c76076a, vce bench), against 1.5 V.
- Cause: the outputs sit at VCC - 2 Vbe - 45 mV, 1.10 V at slow_cold to
  1.97 V at fast_hot, plus the signal; a fixed cascode gate leaves the whole
  span to the cascode.
- Attempts (vce bench, signoff sim at each corner):
  1. Series rppd (the architecture's first choice): rejected on paper by
     the case's arithmetic, not simulated.
  2. lv cascode on vcnl: 1.32 V at typ, 1.691 V at fast_hot.
  3. The cascode's gate on vcno, 0.84 of VCC - 2 Vbe from two npn13G2 diodes
     and an rppd divider, so the sink's drain follows the output: the output
     sinks' devices stay between 0.40 and 1.22 V at typ, fast_hot and
     slow_cold, and no lv device exceeds 1.45 V at any corner. Met.

## F13. The vce bench's lv floor missed the mirrors

- Seen: lv_vds_min_v left the bottom mirror devices out at typ.
- Cause: "conducting" was |Vgs| > 0.35 V, but the mirrors run at 0.337 V
  (2 uA/um, weak to moderate inversion).
- Fix: conduction by drain current (|Id| > 1 uA); diode-connected devices,
  saturated by construction, are left out of the floor. At typ the floor
  moved from 0.579 V to 0.440 V, a clock-line sink (signoff sim vce --corner
  typ, before and after the change).

## F14. Operating point lost in some mismatch samples

- Seen: after vcno was added (F12), 3 of 20 feedthrough and 1 of 30 droop
  mismatch samples stopped with "Transient op failed, timestep too small"
  (clean-clone CI run of 844883e).
- Cause: the two diodes of vcno sat straight on vcc, so the solver's first
  guesses drove them hard (the HBT self-heating limit reports NaN) and the
  output sinks' cascodes started off, leaving the output followers without
  current; the ADC's Cs, isolated while its gate is off, had no DC level.
- Fix: the divider's top resistor above the diodes, which bounds their
  current from the first iteration, and rshunt = 1 Tohm in the decks. The
  three failing feedthrough samples and the droop sample then ran to the end
  (their decks rerun by hand from the CI run's folders). A 1 Tohm shunt moves
  no figure by itself except where a node had no level. One had: the ADC's
  Cs, which it started at 0 V, so that the vce bench, which judges from the
  operating point on, saw a start-up kick of the whole output level (output
  pair's Vcb -0.116 V at typ, -0.146 V at slow_cold; the 1, 2 and 5 ps steps
  agree within 0.4 mV, so the kick is real, not the solver's). The ADC load
  now starts Cs at its output's level through 1 Gohm, as if it had been
  converting: -0.094 V at typ, -0.120 V at slow_cold (signoff sim vce).

## F15. Bench faults met in the first whole sign-off run

Not design failures, but each stopped a row from giving a figure (first
`signoff run` of the whole circuit, before c76076a):

- feedthrough: the deck probed the steering tail as an inner node of the
  follower cell, where it is a port; it reads the tail on the top level's
  net now (v(xa.i_swp)).
- droop: the record ended exactly at 30 ns, where the last hold window ends,
  and tools/droop.py refused it as short; the deck runs to 30.2 ns.
- vce: ngspice's control language took `<` in an expression as a file
  redirect, so every device's Vcb figure was missing and tools/vce.py
  failed; the comparison is written `lt`, and the script now fails on
  ngspice's "no such" messages too.

## F16. Clock lines reach their level late, and the steering tail lags

- Seen: Q_t's largest Vce, 1.653 V at fast_cold (signoff sim vce on
  c7322a5), came 40 ps after each clock edge, not in the middle of a phase.
- Cause: the 150 fF speed-up capacitor across RT, against about 70 fF of
  ck-line load, stepped the line only 68 % of the way; the rest crept in over
  115 ps. The steering tail followed the line, 0.1 V below its level just
  when the held value sat on Q_t's collector, and recharging the tail drew
  extra current through Q_h, which dipped QF's base by a further 40 mV and the
  RL node by 20 mV at each hold edge.
- Fix: 600 fF across RT and RH. Q_t 1.597 V at fast_cold and the switch
  sinks' floor 0.287 to 0.330 V at slow_cold (scratch run of the vce bench,
  only the capacitors changed). The clock followers' peak rose to 2.33 mA an
  emitter; a 0.3 V swing (RLP 218 ohm) brings it to 2.25 mA (signoff sim vce
  --corner fast_cold on 36db06e; ck_swing_v 0.299 V at typ, hd3 bench).

## F17. Input pairs and cascodes: the Vcb sum (phase-two review, P1)

- Seen: input pair -0.274 V and cascode -0.230 V at fast_cold, a sum of
  -0.504 V against -0.36 V for both rules with 20 mV margin (signoff sim vce
  on c7322a5).
- Cause: the sum is the RL node's lowest level less a cascode Vbe less the
  input peak; vcas only shares it (F10).
- Attempts (scratch runs of the vce bench at fast_cold, input pair and
  cascode):
  1. A 975 ohm rppd from vcc into each cascode's emitter, so 1.2 mA of the
     pairs' current no longer flows in RL, with the hold node brought back
     down (F19) and RB 217 ohm: -0.250 and -0.164 V.
  2. As 1, with eight one-emitter cascodes a side (0.29 mA an emitter, a
     lower Vbe): -0.216 and -0.168 V.
  3. Bleed 783 ohm (1.4 mA), RB 197 ohm, four Q_hc a side, clock swing
     0.27 V: -0.212 and -0.145 V.
  4. As 3 with vcas at VCC - 0.30 V, the levels of F18 and a 0.3 V clock
     swing: -0.183 and -0.178 V at fast_cold, -0.135 and -0.130 V at
     slow_cold, every other corner better (signoff sim vce on 36db06e). Met.
- The bleed costs no power: the tail sinks fix the pairs' current, and
  1.4 mA of it now comes from vcc past RL. The cascodes' 13 ohm against
  783 ohm loses under 2 % of the signal.

## F18. Q_t, Q_h and Q_hc share one window (phase-two review, P2)

- Seen: Q_t Vce 1.653 V, Q_h Vcb -0.193 V, Q_hc Vce 1.600 V and Vcb -0.210 V
  at fast_cold (signoff sim vce on c7322a5).
- Cause: Q_t's Vce less Q_h's and Q_hc's Vcb is QF's base swing from its
  highest track level to its lowest hold level (signal, D and the hold-edge
  dip, 0.94 V at fast_cold) plus Vbe(Q_t) + Vbe(Q_hc) - Vbe(QF) plus the
  tail's lag: 2.06 V at fast_cold, against 1.84 V for all three inside their
  rules with 20 mV margin. No clock high or vcas_h moves it.
- Fix: F16 takes the lag and most of the dip; the hold drop D falls from
  0.60 to 0.43 V (RB 317 to 197 ohm); Q_hc becomes four one-emitter devices;
  then the clock high moves about 0.12 V up (RT 328 ohm) and vcas_h to
  VCC - 0.74 V. At fast_cold Q_t 1.451 V, Q_h -0.142 V, Q_hc 1.452 V and
  -0.151 V (signoff sim vce on 36db06e). QF in hold at 85 C: its largest
  forward Vbe is 0.49 V against 0.86 V in track, about 10 nA into Ch
  (scratch run at slow_hot, full scale).

## F19. The bleed lifts the hold nodes

- Seen: the bleed of F17 raises the RL node, and with it hp and hn, by RL
  times its current, 0.12 V, where the output buffer's windows rest on their
  level.
- Cause: the hold node follows the RL node through RB and one Vbe.
- Fix: an rppd across Q_h, from Q_hc's emitter to the steering tail, takes a
  steady current through RL and RB in both phases (the switch sinks grow to
  66 fingers). It also keeps Q_hc on in track, so its emitter has a level.
  Attempts (hp at the end of a track phase with a DC input, scratch runs
  against the same runs of c7322a5): 2.1 k with attempt 1 of F17, 11 to
  20 mV low over the five corners; 1.94 k (0.42 mA), -2.9 to +5.6 mV.

## F20. Comp ratio after the even counts

- Seen: core_hd3 -75.3 dBc at typ (signoff sim core_hd3 on c7322a5), against
  -84.0 dBc with three-emitter devices.
- Cause: four one-emitter main devices moved the full-scale null of the
  large-signal sweep from 1.08 to 1.05 mA of comp tail, while the mirror gave
  1.10 mA; one mirror finger is 3 % of the tail, wider than the null.
- Fix: 35 fingers (1.044 mA at typ) and the comp degeneration from 433 to
  438 ohm, which puts the sweep's null at 1.04 mA (design/inbuf_perturbation.csv,
  -92 dBc static at the mirror's current): core_hd3 -82.5 dBc at typ and
  -71.9 dBc at fast_hot, the worst corner (signoff sim core_hd3 on 36db06e).

## F21. Port pins past the end of their lane

- Seen: two Pin.f_M3 errors at the i_swp and i_swn labels in the first DRC
  of the drawn core (signoff run signoff/tha_core.toml --only drc,lvs,pex,
  before a8fbd1e).
- Cause: each lane ended at the label's centre, and the 0.2 um pin square
  reached 0.1 um past the Metal3.
- Fix: the switch tail lanes run 0.5 um past their labels; no DRC error after
  (a8fbd1e).

## F22. Clock lines coupled to each other and to vcas_h

- Seen: ck_t to ck_h 14 fF and ck_t to vcas_h 14 fF, 34 to 35 fF on each
  clock line in all, against the 15 fF the wire-load estimate gave them
  (signoff extract signoff/tha_core.toml tha_core on the first drawing).
- Cause: ck_h, ck_t and vcas_h ran side by side for 134 um under the hold
  array at 0.4 um spacing.
- Fix: 1.1 um spacing with a grounded line between each pair and vcas_h
  beyond a gnd line: ck_h 19.3 fF, ck_t 17.8 fF, ck_t to ck_h 0.13 fF, each
  clock line to hp or hn under 0.015 fF (same command on 6d005d1).

## F23. Load nodes and pair collectors loaded unequally

- Seen: rlp 31.4 fF against rln 27.1 fF, c1p 41.0 fF against c1n 46.0 fF
  (the extraction of F22).
- Cause: both cascode channels had their lanes in the same order, so rlp ran
  beside c1n in both and rln beside c1p in neither.
- Fix: the channel above the cascodes takes the lanes in the other order:
  rlp 28.5 fF, rln 29.1 fF, c1p 42.8 fF, c1n 44.4 fF (6d005d1).

## F24. Collector stubs over Metal1's current rating

- Seen: on review of the first drawing, each collector left on a 0.625 um
  Metal1 stub carrying 0.75 to 0.89 mA through two vias, against the kit's
  1 mA/um for Metal1 and 0.4 mA a via (the kit's technology LEF).
- Cause: the stub was drawn at the width of the kit cell's collector bar.
- Fix: three Via1 on the bar and the stub on Metal2; the lanes of the pair,
  cascode and switch currents 1.5 um tall for three vias a level, the main
  tail lane 4 um (6 mA), the load feed 3 um with 4 um of Metal4 (7 mA).
  DRC and LVS clean after (a8fbd1e).

## F25. The extracted core's HD3 three dB above the schematic's

- Seen: core_hd3 at typ -72.2 dBc on the extracted core against -75.3 dBc on
  the schematic (signoff sim signoff/tha_core.toml core_hd3 --corner typ,
  with and without --schematic, on 6d005d1, the core of c7322a5).
- Cause: wiring capacitance on the pairs' emitters and collectors moves the
  comp pair's cancellation; no single net carries it (with the comp emitters'
  13 to 14 fF a side taken out of the extracted netlist -73.5 dBc, with the
  pair collectors' taken out -71.5 dBc, scratch runs at typ).
- Fix: none in the drawing; the row holds at every corner, and the comp
  ratio is set on the core as drawn (F20 and the extracted run of the
  sign-off).

## F26. Output pair outside its Vce and Vcb window at the cold corners

- Seen: Vcb -0.124 V at slow_cold and Vce 1.527 V at fast_cold, against
  -0.1 V and 1.5 V (signoff sim vce on c7322a5).
- Cause: the pair's Vce less its Vcb is its Vbe (0.89 V cold) plus 0.70 V of
  swings: 0.49 V of collector swing at a gain of 2.3, 0.21 V at hp, each with
  about 0.05 V of common mode from the sampler gate's kick. Besides, the
  collectors hung from VCC - Vbe while hp hangs from the core's load drop,
  which is 58 mV larger at 3.63 V than at 2.97 V.
- Attempts (signoff sim vce on the cells between c7322a5 and 3136b0b unless
  named):
  1. Nx=8 a side, gain 2.2, the follower rail 37 mV higher: the sums come to
     1.541 V (slow_cold) and 1.544 V (fast_cold) against the 1.56 V that
     both rules leave; -0.113 V at slow_cold and 1.487 V at fast_cold, so no
     collector level fits both.
  2. The collector level taken from the pair's emitters plus one Vbe (QL)
     and a drop set by a resistor from vcc, 16 emitters: 1.480 V and
     -0.053 V at fast_cold, -0.080 V at slow_hot, each at the 20 mV margin
     and no more.
  3. 24 emitters a side: 1.459 V and -0.041 V at fast_cold, -0.064 V at
     slow_hot, but a track bandwidth of 1.94 GHz at slow_hot (F27).
  4. One Nx=8 device a side, gain 2.0 at the outputs (RC 2.3 k), a 50 fF
     emitter capacitor (3136b0b): Vce at most 1.477 V (fast_cold), Vcb at
     least -0.075 V (slow_hot), every corner 23 mV or more inside both rules.
     Met.
- Cost: the held full-scale span is 0.75 V at typ (0.80 V at fast_cold),
  against 0.86 V before; more gain takes the cold margin.

## F27. Track bandwidth lost to the output pair's collector capacitance

- Seen: track_bw 1.94 GHz at slow_hot with three Nx=8 devices a side (attempt
  3 of F26), against 3 GHz.
- Cause: collector-substrate capacitance grows as Nx^0.8 a device and Cbc as
  Nx; three devices of eight put about 40 fF more on the 0.52 k collector
  nodes, and the pair's stage fell from 8.6 to 2.7 GHz (scratch ac runs).
- Fix: one Nx=8 device a side, the followers on ten emitters and the emitter
  capacitor from 25 to 50 fF: 3.33 GHz at slow_hot and 4.28 GHz at typ, no
  peaking (signoff sim track_bw on 3136b0b). 75 fF gave 3.81 GHz, but its
  overshoot added 11 mV to the pair's Vce at fast_cold (scratch runs).

## F28. Bootstrapped output followers do not fit under the supply

- Seen: on paper. A follower's collector driven by a cascode from the output
  needs the cascode's base at the collector plus Vbe less 0.18 V at the top
  of the swing, for the follower's Vcb rule.
- Cause: the pair's collectors sit one Vbe below the supply (its own Vcb
  rule ties them to hp + 0.27 V), so that base would have to reach VCC at the
  swing's top, and above it when cold. A cascode on the pair needs its load
  node within 0.3 V of VCC, which leaves no drop for a 0.5 k load.
- Fix: the followers' power is held by their current instead. A 780 ohm rppd
  between the outputs raises a follower's current as its output rises and
  its Vce falls; with the sampler's switched-capacitor load the sum is about
  2 Vce over the sink current, where a follower's power is stationary.
  Attempts (scratch runs of the step bench with the core's self-heating off,
  first held sample after the up and the down step):
  1. Followers Nx=4 at 3.4 mA, 680 ohm: typ +0.48 and -0.72 mV, fast_cold
     +1.41 and -1.55 mV, slow_hot +0.76 and -1.00 mV.
  2. Nx=6 at 2.2 mA, 760 ohm: typ -0.58 and +0.48 mV, fast_cold +0.09 and
     -0.19 mV, slow_hot -0.02 and -0.08 mV. The cancellation of a 5.7 mV term
     follows the rppd corner (10 %) and the sinks' current (7 % high at
     fast_cold).
  3. Nx=10 at 2.2 mA, 780 ohm (3136b0b): typ -0.32 and +0.20 mV, fast_cold
     +0.27 and -0.33 mV, slow_hot +0.15 and -0.26 mV; 0.43, 0.42 and
     0.37 LSB. Met for the output buffer alone.

## F29. Step bench: the operating point settles like a step

- Seen: held samples before the first step drifted 0.05 mV/ns at typ, and
  the first step's error differed from the second's.
- Cause: the operating point has no sampler running; once clocked, the
  sampler's charge shifts the followers' currents with the held level, and
  their temperature settles over 5 ns.
- Fix: the first step waits 20 ns, and the settled value is the mean of the
  36th to 41st held samples; that window moves the figure by 0.13 LSB at typ
  (signoff sim step on 3136b0b).

## F30. Bypass vias too close to the Q_h beneath

- Seen: six V2.b errors (Via2 space 0.22 um) in the right follower's switch
  tail lane, in the first DRC of the drawing for the new core (signoff run
  signoff/tha_core.toml --only drc,lvs,pex, before 626aa2e).
- Cause: the bypass resistor's stub into the tail lane kept its vias clear
  only of the collector stub of the Q_h under it; its Via2 column landed
  0.1 um from that Q_h's emitter Via2, the same net in a separate array.
- Fix: the vias keep to the 0.39 um between the two stubs; no DRC error after
  (626aa2e).

## F31. Follower base node loaded by a lane of its own

- Seen: each QF base 33.7 fF and each Q_h collector 19.3 fF on the first
  six-column followers, against about 20 and 9.4 fF on the drawing before
  (signoff extract signoff/tha_core.toml tha_core).
- Cause: the lower row's two Q_hc sat at the outer end, under the upper row's
  Q_hc, so their collectors needed a base lane of its own across all six
  columns.
- Fix: the lower row's Q_hc moved to the middle, under the QF, and the bypass
  resistor to the upper row's outer end: 29.3 and 17.4 fF (626aa2e).

## F32. The extracted core's HD3 6.4 dB above the schematic's

- Seen: core_hd3 at typ -76.2 dBc extracted against -82.5 dBc on the
  schematic, -69.8 dBc at fast_hot (signoff sim and signoff run
  signoff/tha_core.toml on 626aa2e); the row holds.
- Cause: as in F25, with a deeper null the same shifts show larger; the rows
  of eight cascodes doubled the pair collectors' lanes (c1p 67.8 fF against
  42.8 fF). With all wiring capacitance taken out of the extracted netlist
  -79.6 dBc, the rest being the resistors drawn as segments; with only the
  collectors' -77.6 dBc, only the pairs' emitters' -72.3 dBc (scratch runs at
  typ).
- Fix: none; the row holds at every corner with the margin the sign-off run
  prints.

## F33. The input pair's heat sets the memory after a step

- Seen: the first held sample after a full-scale step 9.95 LSB off its
  settled value at typ, the fourth still 7.53 LSB (signoff sim step on
  2b305d1), against the project's 0.5 LSB.
- Cause: scratch runs of the step bench at typ with self-heating switched off
  by device group (the npn13G2 subcircuit's selft=0), error at the RL nodes:
  everything on -4.05 mV; the input buffer's off -0.05 mV; the main pair's off
  +0.57 mV; the comp pair's off -4.88 mV. So the main pair gives -4.4 mV, the
  crossed comp pair +0.8 mV. At 0.75 mA an emitter each main emitter's
  temperature moves 5.2 K between the two full-scale levels. The tail is the
  model's thermal pole, 11 ns in ngspice for one emitter at constant current
  and Vce. Outside the input buffer the switched followers add +0.73 mV at
  hp - hn and the output buffer -0.2 mV at the output.
- Attempts (scratch runs at typ, error at the RL node and at the output):
  1. Main pair 12 + 12, degeneration unchanged: -1.27 and -1.25 mV, 1.69 LSB.
  2. 16 + 16, degeneration unchanged: -0.88 and -0.39 mV, 0.57 LSB, but the
     span grew from 0.742 to 0.789 V (F34).
  3. 16 + 16 with 121 ohm of degeneration (1530836): -0.72 and -0.13 mV,
     0.27 LSB.

## F34. Sixteen emitters raise the gain

- Seen: a held span of 0.789 V against 0.742 V (attempt 2 of F33).
- Cause: the emitters' own resistance (28.5 ohm each, 1.8 ohm for sixteen in
  parallel against 7.1 ohm for four) is part of Wm; Wm fell 16 mV and the gain
  rose 6 %, which the output pair's Vce and Vcb window cannot take.
- Fix: Rm 121 ohm (from 115 ohm): span 0.744 V at typ; the sweep's null stays
  at 1.040 mA, so the comp mirror's 35 fingers stand
  (design/inbuf_perturbation.csv regenerated).

## F35. The memory row misses at the cold corners

- Seen: step_first on 1530836: 0.27 LSB at typ, 0.32 at fast_hot, 0.53 at
  slow_hot, 1.03 at slow_cold and 1.42 at fast_cold.
- Cause: three terms that move differently over the corners (scratch runs,
  first held sample in mV: the input buffer's at the RL node, the followers'
  as hp - hn less the RL node's, the output buffer's as the output less the
  gain times hp - hn):

  | corner | input buffer | followers | output buffer | output |
  |---|---|---|---|---|
  | typ | -0.72 | +0.76 | -0.21 | -0.13 |
  | fast_cold | -0.51 | +0.89 | +0.31 | +1.11 |
  | slow_cold | -0.74 | +0.73 | -0.66 | -0.68 |
  | slow_hot | -0.65 | +0.73 | +0.22 | +0.38 |

  The output buffer's own term spans 0.97 mV from slow_cold to fast_cold, the
  two cold corners on opposite sides; a term of the input buffer moves every
  corner the same way and can only centre the spread (14 + 14 would give
  about 0.97 LSB at fast_cold and 1.5 LSB at slow_cold).
- Open: the row closes only with the output buffer's term flat over the
  corners, where its 780 ohm between the outputs balances the followers'
  sinks (F28). The row stays on the pending list with these figures.

## F36. Power-up: device limits over a supply ramp

- Seen: over a 100 ns supply ramp with the clock and the driver hanging from
  the supply, Q_t 1.95 V and a clock follower 3.57 mA an emitter at typ on the
  first cut (c7322a5), 1.84 V with a 400 ns ramp, and the output followers
  2.04 V with a 20 ns ramp (scratch runs of tools/powerup.py's ramp). On the
  core of 36db06e with the output buffer of 3136b0b: the input pair 1.94 V at
  typ and 2.00 V at fast_cold, Q_t 1.82 V and a clock follower 4.15 mA an
  emitter at fast_cold (the same runs).
- Causes. First, the reference line: about 160 pF of sink gates held by a
  100 uA diode (1.2 mS, a 135 ns time constant). As the supply rises the
  sinks' drains rise with it, and their gate charge lifts the line by 36 to
  50 mV, at ramps of 100 and 400 ns alike; the sinks run in weak inversion
  (gm/ID 12 /V), so that is 1.5 to 1.8 times every sink's current for the
  line's time constant: the clock followers drop a volt more across RT, the
  clock lines sit low and the steering tails with them. Second, the input
  pair's bleed (F17): between 1.6 and 2.3 V of supply the driver's common
  mode, VCC - 1.25 V, cannot turn the pair on; its sink drags the emitters to
  ground while the bleed pulls the collectors to VCC.
- Attempts (scratch runs with ideal stand-ins, to find what a mend must do;
  100 ns ramp unless named):
  1. The line held at its settled level by an ideal source: no device past a
     limit at 20 and 100 ns at typ on the first cut; on 36db06e the input
     pair still reaches 2.00 V at fast_cold (the bleed's term).
  2. A line ten times stiffer (the reference diode at 1 mA, an ideal source):
     clean at 100 ns at typ on the first cut, but Q_t 1.89 V at 20 ns and
     1.85 V at fast_cold; thirty times stiffer, 1.74 V at 20 ns.
  3. The sinks held off until the supply passes 2.4 V (an ideal switch on the
     line): no npn13G2 past a limit at 20 and 100 ns at typ, but the off
     sinks' drains float up, the vcas and vcas_h mirrors' to 3.47 V and the
     switch and clock sinks' to 2.02 to 2.06 V at fast_cold, over BVDSS.
  4. An npn13G2 follower driving the sinks' gate line from the reference
     diode's drain, 1.1 k to ground under it (scratch run of
     tools/powerup.py at typ on the cells of ae4c90b): the clock followers
     still reach 4.32 mA an emitter, the output followers 1.87 V, and the
     follower itself sits at 3.02 V of Vce and 3.88 mA while it charges the
     160 pF; no better than the plain diode.
- Open: a mend needs a reference line that holds its level through the ramp,
  or sinks held off with their drains clamped, and a bleed whose current
  follows the pair's own so that the pair's collectors cannot pass its
  emitters by 1.6 V while it carries nothing. None is built; the rows pu_vce,
  pu_ic and pu_settled stay on the pending list with the sign-off run's
  figures.

## F37. The drawing for sixteen main emitters a side: core HD3 at fast_hot

- Seen: with the pair rows widened to eighteen cells (sixteen main and the
  comp pair at the ends), core_hd3 on the extracted core -66.3 dBc at typ and
  -60.8 dBc at fast_hot, against -64 dBc (signoff run signoff/tha_core.toml
  on 1080402 with the rows widened); the schematic gave -73.2 and -69.7 dBc.
- Cause: the emitter and collector lanes now run 104 um along the rows, and
  each side's lane lay beside the other side's: 35 fF between c1p and c1n and
  24 fF between e1p and e1n in the extraction. Removing those two couplings
  from the extracted netlist gave -65.0 dBc at fast_hot; halving every
  collector capacitance only -61.9 dBc (scratch runs of the core_hd3 deck).
- Attempts (extracted core_hd3 at fast_hot, signoff sim
  signoff/tha_core.toml core_hd3):
  1. The comp pair in the middle of the rows, its emitter lanes short:
     -59.2 dBc.
  2. Grounded shield lanes between the two sides' emitter and collector
     lanes, and the two sides' verticals 14 um apart: -61.7 dBc, -64.2 dBc at
     typ. A comp tail scan from 0.94 to 1.14 mA found nothing better than the
     chosen 1.04 mA, so what was left is a cubic out of phase, not out of
     size.
  3. A capacitor from each comp emitter to ground, which puts the comp
     pair's cubic in phase with the main pair's, whose emitters the lanes now
     load (scratch scan with ideal capacitors: 15 fF -64.8, 40 fF -72.6,
     60 fF -69.5 dBc at fast_hot). Drawn as 40 fF cap_cmim units
     (XCc2p, XCc2n): -93.7 dBc at typ, -76.0 dBc at slow_cold and -71.3 dBc at
     fast_hot extracted; the schematic now gives -67.8 dBc at typ and
     -67.7 dBc at fast_hot.

## F38. Feedthrough bench: internal node names of the schematic

- Seen: every feedthrough run gave no value on the extracted core ("no such
  vector as vce_qfp"; CI's sign-off run of 6ad30c6).
- Cause: the deck read QF's emitter as xa.xcore.xsp.e, a name that only the
  schematic has; the extraction flattens it to xsp_e.
- Fix: the deck reads the hold nodes, the core's ports, which keep their
  names; in hold QF carries no current, so its emitter sits at the hold node.
  -61.2 dB at typ (signoff sim feedthrough on the extracted core).

## F39. Track bandwidth lost to the drawn core's lanes

- Seen: 2.947 GHz at slow_hot against 3 GHz (CI's sign-off run of 6ad30c6,
  extracted core); the schematic gave 3.30 GHz.
- Cause: scratch runs of the track_bw deck at slow_hot with parts of the
  extracted capacitance taken out: all of it 3.357 GHz; the followers' bases
  3.086 GHz; the main pair's emitters 3.039 GHz; the load nodes 3.014 GHz;
  the hold nodes 3.020 GHz; the comp emitters' 40 fF (F37) 3.001 GHz. No one
  node holds the loss.
- Fix: the output pair's emitter capacitor XCE from 50 to 63 fF, which moves
  its zero down against the added poles: 3.138 GHz at slow_hot with no
  peaking at any corner, hd3 at slow_hot -56.0 dBc as before (signoff sim
  track_bw and hd3 on the extracted core).

## F40. Drawing slips on the way to the sixteen-emitter rows

- Seen: in the drawing checks of the new rows (signoff run
  signoff/tha_core.toml --only drc,lvs,pex, between 1080402 and 6f6495b):
  LVS of the unchanged script against the 16 + 16 cell (4 emitters drawn a
  side, Rm 1.51 um); after widening, the centre-tap cap and 14 pair cells
  off gnd, since the spines had moved out with the row's end; six V2.b
  errors where the bleeds' vias met the outer pair cells' collector vias in
  the pk lanes; with the comp caps, an M5.b error between the cap's bottom
  plate and its island, and LVS open because the top plate's tab stopped
  short of the TopVia1.
- Cause: positions taken from the row's ends (spines, inputs) and via spans
  that only knew the old row's width; a tab drawn from the wrong edge.
- Fix: the spines and inputs placed from the centre-tap cap's edge, the
  bleeds' vias kept clear of the collector stubs, the caps moved out to
  6.2 um and the tab drawn over the via: no DRC error and an LVS match
  (6f6495b).

## F41. The model's agreement at 0.4 Vppd

- Seen: the model bench's first fit agreed at full scale (0.24 dB) but not
  at 0.4 Vppd: -70.65 dBc against the transistors' -76.32, 5.7 dB (signoff
  sim model at typ on the bench's first cut, before 801d116).
- Cause: the track stage was fitted by least squares on the hold node's
  waveform, where the fundamental outweighs the third harmonic by 80 dB, so
  alpha3 and alpha5 followed the gain's compression and not the HD3. And the
  input buffer's HD3 is no cubic with a fifth-order term: -92.9, -82.1,
  -79.1, -82.3, -81.2, -68.0 and -59.4 dBc at 0.2, 0.4, 0.6, 0.7, 0.8, 0.9
  and 1.0 Vppd, a null near full scale and a steep rise above it.
- Attempt 1: each stage fitted on its third-harmonic phasor, weighted so that
  every amplitude counts in dBc, the fundamental's compression left out:
  4.9 dB at 0.4 Vppd, 0.66 dB at full scale (the same, second cut).
- Attempt 2: seven amplitudes in track instead of three: 4.6 dB (third cut).
- Attempt 3: a seventh-order term in the track stage, the fit within 1.2 dB
  of the core's HD3 from 0.4 to 1.0 Vppd and 2.4 dB at 0.2 Vppd: 1.77 dB at 0.4 Vppd and 0.38 dB at full scale
  (CI's run of 801d116); 1.76 and 0.34 dB once F42 was mended (CI's run of
  2814a16).

## F42. The model's feedthrough read with the wrong sign

- Seen: the model bench gave the feedthrough ratio 158 degrees from the
  track phasor, so the model took it as negative (CI's run of 801d116).
- Cause: the static-hold fit timed its sine from the window's start, the
  track phasor from the record's start.
- Fix: both on the record's own time: -15 degrees, so a positive ratio of
  -61.2 dB (2814a16). The model's HD3 moved by 0.04 dB at full scale and
  0.01 dB at 0.4 Vppd (signoff sim model at typ on 801d116 and 2814a16).

## F43. Power-up: the bleed lifts the collectors of a pair that is off

- Seen: over the powerup bench's 100 ns supply ramp the main pair's
  emitters reached 1.913 V of Vce at typ (signoff sim powerup on 49c5418)
  and 1.972 V at slow_cold (CI's run of 2814a16), against 1.6 V.
- Cause: the 783 ohm bleed resistors ran from vcc to the pair's collectors.
  While the driver's common mode, VCC - 1.25 V, is too low to turn the pair
  on, the main sink drags the emitters to ground and the bleed pulls the
  collectors toward vcc. A bleed proportional to its own side's current
  divides the RL drop and the signal by the same factor and buys nothing;
  one slaved to a replica of the tail follows the reference line, not the
  pair (design review, Q1).
- Attempts (signoff sim powerup and hd3 on the branch's commits):
  1. A pmos switch in triode from vcc onto the two resistors, its gate from
     a comparator on the main sink's drain: at the operating points of four
     corners its Vsd came to 0.21 to 0.34 V against the 0.3 V floor and its
     Vsg to 1.63 V at fast_cold. Dropped before a bench.
  2. A saturated pmos mirror feeding both resistors, 480 ohm each, no
     cascode on the steering pair: 1.993 V at typ and 2.115 V at
     slow_cold on the schematic. The steering pair's on side saw the whole
     supply while off (2.11 V), and at 1.6 to 1.8 V of supply the threshold,
     a share of vcc, is near zero, so the pair leaked into a mirror of gain
     250 and the line lifted floating collectors (1.755 V).
  3. The steering pair's on side cascoded a Vbe under vcc, its off side
     doubled, a 150 k pull-up on the mirror's gate and a 200 k pull-down on
     the line (9278827): the main pair at most 1.180 V over the ramp and
     both static sweeps at all five corners, but hd3 -63.87 dBc at typ and
     -54.62 dBc at slow_hot (-67.3 and -56.0 before). The bleed resistors
     load the cascodes' emitters, whose Vbe is logarithmic in their current,
     so the current lost into them carries a cubic term that grows as they
     fall; in series across the two collectors they load the difference by
     960 ohm against 1566 ohm before.
  4. 560 ohm resistors on a 66-finger mirror, 1.22 mA a side at typ
     (1.08 mA at slow_cold, 1.49 mA at fast_cold), off until the main
     sink's drain passes a threshold near 0.2 V, where the sink carries its
     whole current and each side of the pair more than its bleed (branch
     bleed, dd9e84e, on the bias of 49c5418): the main pair at most 1.174 V
     over the ramp and the sweeps at every corner, hd3 -65.9 dBc at typ and
     -55.7 dBc at slow_hot, core_hd3 -79.7 dBc at fast_hot on the drawn
     core, vcb_min -0.184 V at fast_cold. Its bleed's share of the
     hold-node noise went from 1.37 % to 1.88 % at typ on the extracted
     core, the snr estimate from 51.02 to 50.95 dB. With the pair's planted
     fault (the plain 783 ohm to vcc, in the schematic and the drawing) the
     powerup bench gave 1.913 V at typ, caught.
- Open: with the local reference lines of F45 beside it, the operating
  point fails at typ in the hd3, power, track_bw and snr decks ("Transient
  op failed", trouble first at a main pair device; signoff sim on a merge of
  the two branches). Scratch operating points of the snr deck at typ
  located it in the mirror's drive of the bleed line: an ideal 2.4 mA into
  the line converges with the steering pair in place, the mirror itself
  does not, and neither a lower mirror gain, a pull-up of the steering
  cascode, gmin 1e-11, rshunt 1e9 in the tran decks, nor nodesets on the
  line and the pair's collectors made every deck converge. The mend works
  alone but not with the lines, so it is not in the cells; vce_powerup stays
  on the pending list. A source whose current falls as the collectors rise
  (a resistor-like top), or a per-side source drawn in the core, is the
  next mend to try.

## F44. The memory row: the output buffer's term follows its sinks

- Seen: step_first 1.499 LSB at fast_cold, 0.905 at slow_cold and 0.623 at
  slow_hot on 49c5418 (signoff sim step at each corner, with the bench's
  split of fd56bf7). In mV at the output, up step: the hold nodes' part
  +0.854, +0.051 and +0.224, the output buffer's own +0.324, -0.662 and
  +0.226. 0.5 LSB is about 0.36 mV, so fast_cold needs the output buffer's
  term between -1.14 and -0.46 mV and slow_cold between -0.39 and +0.33 mV:
  it must be lower at fast_cold than at slow_cold, and it is 0.99 mV higher.
- Cause: a scratch bench of the output buffer alone, fed ideal held steps,
  gives its term within 0.05 mV of the whole circuit's; with self-heating
  switched off by device group the output pair gives +0.42 mV at fast_cold
  and -0.21 mV at slow_cold, the followers -0.06 and -0.40 mV. Both follow
  the sinks' currents: the pair's mean collector current is 1.315 mA at
  slow_cold and 1.552 mA at fast_cold, since XMOB's drain moves from 0.57 to
  1.11 V against about 0.6 mS of output conductance, and the followers' sinks
  carry 2.02 and 2.41 mA. With those sinks as ideal constant sources
  (locating only) the term came to -0.28 mV at fast_cold and -0.06 mV at
  slow_cold. A change inside tha_outbuf moves the balance point but not its
  slope against the sinks' current.
- Attempts (signoff sim step at each corner, on scratch copies of fd56bf7):
  1. RX 694 ohm: 1.191 LSB at fast_cold, 1.205 at slow_cold, 0.336 at
     slow_hot, 0.058 at fast_hot and 0.507 at typ.
  2. The followers at half the density, two Nx=10 a side, RX 640 ohm:
     1.353, 0.778 and 0.545 LSB at fast_cold, slow_cold and slow_hot; the
     core's followers term rose 0.03 to 0.05 mV.
  3. As 2 with RRAIL 220 ohm, so the rail's clamp conducts at every corner,
     and RX 615 ohm: 1.318, 0.666 and 0.569 LSB.
- Locating runs with behavioural sinks (not attempts): each output sink as
  1.616 times the rail less the output level over a 5.1 um rppd, and XMOB as
  1.89 times the pair's mean Vce over the same rppd, flatten the output
  buffer's term to -0.56 to -0.64 mV over the five corners; with RX 780 ohm
  step_first is then 0.579 LSB at fast_cold and 0.468 at slow_cold. The rest
  of the cold spread is the hold nodes' part, which the core's sinks set:
  with those as ideal constants too, both cold corners close (0.377 and
  0.388 LSB) and slow_hot and fast_hot open (0.652 and 0.543 LSB).

- Attempt 4 (dbdcdba, on a merge with the bleed of F43 and the local lines
  of F45; signoff sim step at each corner): the output sinks and XMOB on a
  line from a replica of the followers' Vce across 3.12 k of rppd, each
  sink with a source rppd of 0.15 V, vcno a plain 0.41 divider of vcc so
  the bottom devices' drains move less, RX 694 ohm: 0.885 LSB at fast_cold,
  0.903 at slow_cold and 0.244 at slow_hot (1.266 and 1.309 LSB at the two
  cold corners on the same merge before it), but the operating point failed
  at typ and hd3 at slow_hot fell to -55.32 dBc. Reverted. The sinks'
  current still differs by about 1.09 between the cold corners (the
  replica's own pmos pair and the drains' effect), and the step deck's
  operating point at typ failed for each of three single changes (RX's
  length, the vcno divider, the source resistors), each converging at
  supplies from 3.25 to 3.35 V but not at 3.30 V, with the npn13G2 model's
  temperature limiting function reporting NaN (scratch operating points).

## F45. Power-up: local reference lines

- Seen: over the 100 ns supply ramp a clock follower carried 4.01 mA an
  emitter at typ (signoff sim powerup on 49c5418) and 4.30 mA at fast_cold
  (CI's run of 2814a16), against 3.5 mA, and Q_t and the output followers
  passed 1.6 V (1.665 and 1.62 V at typ). Cause as F36: one 100 uA diode
  held 160 pF of sink gates, whose gate-drain charge lifted the line while
  the supply rose.
- The mend tried (branch lines, 18f3e97): the 100 uA diode holds only its
  feed and the vcas and vcas_h mirrors. The sinks sit on four local lines
  (the tails, the switched tails, the clock sinks, the output sinks), each
  with its own diode at 25 uA a finger, 300, 175, 200 and 325 uA, fed from
  a cascoded pmos mirror of the reference whose lower cascodes sit on a tap
  of vcc; 20 k start links from the reference to each line give the
  operating point a path. Every sink is within -0.14 % to +0.58 % of its
  old current at the five corners (a DC run with the drains at 0.8 V);
  power 82.62 mW at typ.
- Attempts (signoff sim powerup on the branch's commits, every corner):
  1. The local lines with a plain tap for the lower cascodes: pu_ic 2.52 mA
     at typ, but the lower cascodes reached 2.04 to 2.06 V of Vds while the
     tap relaxed, and the static sweep's operating point failed at
     fast_cold.
  2. The taps held by mims in the dividers' ratio (8d9c64e): pu_ic 1.89 to
     2.32 mA, no lv device past its limit; the feed's drain at 0.32 V at
     fast_cold, so it was raised 42 mV on a 0.42 k drop (82a8316).
  3. As 2 with the start links (18f3e97): pu_ic 1.69 to 2.27 mA, no lv
     device past 2.0 V of Vds or 1.65 V of Vgs, and no npn13G2 past 1.6 V
     but the input pair's, at the five corners; hd3 -66.86 dBc at typ
     against -67.33.
  4. The feed, the mirror's diode and its cascodes at 200 uA, for a faster
     mirror (1b1c0bf, reverted): every line inside 1 mV over the run's last
     10 ns, 0.15 to 0.79 mV, but the step deck's operating point failed at
     typ and the output buffer's Q6 reached 1.613 V in the ramp at typ, where
     attempt 3 had 1.575 V.
- Open: in a whole sign-off run of the lines with every other cell as in
  49c5418 (make test on a clean clone of 5adf5ea, stopped once it was seen),
  the operating point failed in seven of the fifty mismatch samples at typ
  (droop sample 12, feedthrough samples 2, 4, 6, 8, 11 and 19), a knife
  edge at typ as in F43 and F44. A check that cannot run fails, so the
  lines are not in the cells and pu_ic stays on the pending list. Measured
  on every line rather than the reference alone (the powerup bench of
  5adf5ea), the lines also still move 1.2 to 6.6 mV over the run's last
  10 ns with attempt 3: the pmos mirror's 15 pF of gates relax with about
  35 ns after the ramp. With the supply swept up from 0 V the
  output buffer's Q6 reaches 1.68 to 1.70 V at the cold corners, a term of
  its own (figures of the branch lines2 with the bleed of F43 in place).

## F46. Track bandwidth at slow_hot_wcs

- Seen: 2.939 GHz against 3 GHz at slow_hot_wcs, ss at 2.97 V and 85 C with
  the rppd, the MIM and the npn13G2 all at wcs (signoff sim track_bw
  --corner slow_hot_wcs on the drawing of cb1954a). None of the five
  locked corners takes that set hot; slow_hot has the MIM at bcs.
- Cause: the drawn core's wiring, as in F39. Scratch runs of the same deck
  with groups of the extraction's capacitance taken out: all of it 3.374
  GHz; the followers' bases 3.077 GHz; the main pair's emitters 3.049 GHz;
  the hold nodes 3.014 GHz; the load nodes 3.005 GHz; the hp to hn coupling
  alone 2.977 GHz; the rlp to rln coupling alone 2.970 GHz. A femtofarad on
  a follower's base costs about 3.4 MHz, one on a load node about 0.7 MHz.
  In the kit's extraction rules a lane's fringe outweighs its area, so
  what counts is a lane's length. An ideal capacitor across RB lowers the
  bandwidth (10 fF: 2.960 GHz), so RB stays plain.
- Fix, in steps (signoff sim track_bw --corner slow_hot_wcs on each
  extracted drawing):
  1. The hold lanes 0.7 um wide and 1.2 um apart, from 1.0 and 0.6 um:
     2.946 GHz.
  2. The base lanes 0.8 um wide, the one over the loads clear of the vcc
     lane: 2.975 GHz.
  3. A 1.0 um gap between the rlp and rln lanes in both cascode channels
     (their coupling 10.8 to 4.9 fF): 2.991 GHz.
  4. The hold units' TopMetal1 3 um inside the MIM (hp to hn 8.6 to 3.1
     fF): 3.021 GHz.
  5. Each RB moved from the centre row to under its follower's base
     vertical, so that the load node takes the long run (a base node 23.8
     to 16.7 fF, a load node 40.8 to 44.8 fF): 3.078 GHz.
- Tried and dropped: a gap between the base lane and the steering
  collector's lane inside the follower cut every node's capacitance but
  gave 2.987 GHz against 2.991, since the base's coupling to the follower's
  own emitter and steering collector helps; the hold units 3 um apart in
  place of 2 um gave 2.994 GHz for 3 um more width.
- DRC clean and LVS matched (signoff run signoff/tha_core.toml --only
  drc,lvs,pex); the core's area 24424 um2.

## F47. Metal2 beside a wide collector stub

- Found: KLayout's check of the kit's rule M2.e (0.24 um beside a line
  wider than 0.39 um over a run of more than 1.0 um) fails twice, at
  (-69.055, 146.82) and (69.055, 146.82), on commit 1a7d0a4. The sign-off's
  DRC passed that drawing.
- Cause: the bypass resistor's via column to the tail lane kept 0.21 um, the
  plain Metal2 space, from the 0.625 um collector stub of the Q_h beneath,
  with a 1.5 um run.
- Fix: the column keeps 0.24 um, and is 0.36 um wide, still one via. Each
  tail node lost 0.05 fF of wiring. track_bw at slow_hot_wcs stays 3.078 GHz
  (signoff sim track_bw --corner slow_hot_wcs), and the kit's KLayout deck
  and a space check of 0.24 um over runs of more than 1.0 um on Metal1 to
  Metal5 find nothing on the new drawing.

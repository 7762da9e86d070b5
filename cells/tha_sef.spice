* tha_sef: one switched emitter follower of beiholdstage (one a side).
* Track: ck_t high, Q_t draws i_sw (1.5 mA) through QF from the hold node,
* QF follows its base, fed from the RL node through RB.
* Hold: ck_h high, Q_h draws i_sw through RL + RB via its cascode Q_hc, which
* drops QF's base by D = i_sw (RL + RB) = 0.60 V: QF turns off and Ch holds.
* Q_hc (base on vcas_h = VCC - 0.88 V) keeps Q_h's Vce under BVCEO in track
* (finding R1 of the design review).
* Ports: rl is this side's RL node, rlo the opposite one (CFF), h the hold node.
.subckt tha_sef vcc gnd rl rlo ck_t ck_h vcas_h i_sw h
* ---- RB: 2u x 2.18u rppd = 317 ohm; with RL (83 ohm) D = 1.5 mA x 400 = 0.60 V:
* ---- QF's forward Vbe in hold stays under about 0.39 V at 27 C with the largest
* ---- input change in one hold phase (0.135 V): under 0.1 nA into Ch, some
* ---- 0.1 uV over a hold phase; and QF's base in hold, with its undershoot at
* ---- the hold edge, stays within 0.2 V below vcas_h, Q_hc's Vcb rule
* ---- (0.75 V put Q_hc at Vcb -0.35 V, 0.675 V at -0.27 V: Design failures, F9)
XRB rl b gnd rppd w=2u l=2.18u
* ---- QF: Nx=3, 0.5 mA an emitter in track; a tracking step of 0.135 V through
* ---- re + Rs (about 20 ohm) asks several mA at its peak; the vce bench
* ---- sees 1.07 mA an emitter at typ, 1.18 mA at fast_cold.
XQF1 vcc b e gnd npn13G2 Nx=1
XQF2 vcc b e gnd npn13G2 Nx=1
XQF3 vcc b e gnd npn13G2 Nx=1
* ---- series damping: rsil 4u x 2u = 5.7 ohm; QF's output is inductive,
* ---- (RL + RB)/wT = 0.27 nH against Ch; Q <= 0.7 (finding R7)
XRs e h gnd rsil w=4u l=2u
* ---- Ch: 0.8 pF as four 0.2 pF cap_cmim units (11.5u square), for a
* ---- common-centroid array. design/hold_cap.csv: 50.6 dB of SNR and a 5.5 GHz
* ---- core bandwidth at 0.8 pF; 58 dB is not reached up to 3.2 pF (1.4 GHz),
* ---- since the noise is RB's and the buffer's: Ch is set by bandwidth
XCh1 h gnd cap_cmim w=11.5u l=11.5u
XCh2 h gnd cap_cmim w=11.5u l=11.5u
XCh3 h gnd cap_cmim w=11.5u l=11.5u
XCh4 h gnd cap_cmim w=11.5u l=11.5u
* ---- CFF: from the opposite RL node, equal to QF's off-state base-emitter
* ---- capacitance (about 8 fF for Nx=3), cancels hold-mode feedthrough
XCFF rlo h cap_cmim w=2.3u l=2.3u
* ---- steering pair on i_sw: Q_t and Q_h, Nx=2 (0.75 mA an emitter)
XQt1 e ck_t i_sw gnd npn13G2 Nx=1
XQt2 e ck_t i_sw gnd npn13G2 Nx=1
XQh1 ch ck_h i_sw gnd npn13G2 Nx=1
XQh2 ch ck_h i_sw gnd npn13G2 Nx=1
XQhc1 b vcas_h ch gnd npn13G2 Nx=1
XQhc2 b vcas_h ch gnd npn13G2 Nx=1
.ends tha_sef

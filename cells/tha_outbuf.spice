* tha_outbuf -- read-out buffer of the beiholdstage track-and-hold, gain 2.2
*
* hp/hn are the hold capacitors' top plates (VCC - 0.28 V - Vbe, about 2.15 V at
* typ, 0.36 Vppd full scale); outp/outn restore 0.8 Vppd for the ADC sampler.
*
*   Q1/Q2   degenerated pair, always on, 1.5 mA a side on the i_ob tail (3.0 mA),
*           W = I*RE + VT = 0.37 V; the pair's own HD3 is -70 dBc at full scale.
*   loads   RV from vcc carries most of the collector current; a resistor is linear,
*           and because the collector hangs from vcc, its current (Vbe + 0.09 V)/RV
*           does not follow the supply.  The lv pmos M1/M2 only trims (0.3 mA typ,
*           0.5 mA at slow_hot): a pmos carrying all 1.4 mA at 0.93 V +/-0.2 V of Vsd
*           nears triode at the swing peaks and gave HD3 = -62 dBc.  RC hangs from
*           the shared diode node d (one Vbe below vcc) and closes the gain:
*           RV || RC || 2*RA || ro(M1) = 0.6 k, gain 2.2 at the outputs.
*   CMFB    Q5/Q6 with the M3/M4 mirror hold the collector common mode at d - 0.045 V
*           (tap RT1/RT2), so that Vcb(Q1,Q2) = 0.26..0.29 V at DC at every corner
*           (Vce 1.08 V typ, 1.01..1.13 V): the level tracks Vbe, not the tail
*           current, the rppd sheet or the pmos threshold.  An open-loop pmos bias would move the
*           collectors by +/-0.15 V over corners; the budget is +/-0.035 V
*           (Vcb >= -0.1 V with +/-0.29 V of Vcb swing, Vce <= 1.5 V at -20 C).
*   QF1/2   emitter followers on a rail one Vbe below vcc (QR), Vce 0.95 V typ;
*           outp/outn = VCC - 2 Vbe - 0.045 V (about 1.55 V typ), pulled down by i_ofp/i_ofn.
*
* Sink ports (current flows from the port into the bias block, which adds any
* series rppd or cascode it needs; the ports here are the nets themselves):
*   i_ob   3.0 mA, the pair's tail: 0.96 V typ (0.50 V slow_cold .. 1.44 V fast_hot)
*   i_ofp  3.0 mA, the outp net: about 1.55 V +/-0.2 V typ (1.10 V slow_cold .. 1.97 V fast_hot,
*          +/-0.2 V of signal on top); same for i_ofn
* Own supply current besides the sinks: 0.47 mA (bleed 0.40 mA, CMFB 0.07 mA).
*
.subckt tha_outbuf vcc gnd hp hn outp outn i_ob i_ofp i_ofn
* --- degenerated pair --------------------------------------------------------
XQ1 c1 hp e1 gnd npn13G2 Nx=3          ; 0.5 mA an emitter: small, flat base current (droop), Vbe 0.84 V
XQ2 c2 hn e2 gnd npn13G2 Nx=3          ; matched to Q1
XRE1 e1 i_ob gnd rppd w=4u l=3.274u    ; 230 ohm: W = 1.5 mA * 230 + VT = 0.37 V; 4 um wide for 1.5 mA
XRE2 e2 i_ob gnd rppd w=4u l=3.274u    ; matched to RE1
XCE e1 e2 cap_cmim w=4.08u l=4.08u     ; 25 fF: emitter zero near the collector pole, -3 dB at outp 7.0 -> 9.8 GHz, no peaking
* --- collector loads ---------------------------------------------------------
XQD vcc vcc d gnd npn13G2 Nx=1         ; diode: d = VCC - Vbe, the level the collectors track
XRBL d gnd gnd rppd w=0.5u l=11.8u     ; 6.2 k bleed, 0.4 mA: runs QD near the pair's current density so d tracks their Vbe
XRV1 vcc c1 gnd rppd w=2u l=5.75u      ; 780 ohm: 1.18 mA of the 1.5 mA at 0.92 V drop, linear; 2 um wide for the current
XRV2 vcc c2 gnd rppd w=2u l=5.75u      ; matched to RV1
XRC1 d c1 gnd rppd w=0.5u l=6.15u      ; 3.3 k: closes the load to 0.6 k with RV, RA and ro(M1); 23 uA DC
XRC2 d c2 gnd rppd w=0.5u l=6.15u      ; matched to RC1
XM1 c1 x vcc vcc sg13_lv_pmos w=20u l=0.3u ng=4 m=1   ; trim source, 0.3 mA at Vsg 0.71 V: low Vov keeps it saturated at the swing's low end (Vsd >= 0.55 V, fast_hot); 20 um keeps the collector under 40 fF
XM2 c2 x vcc vcc sg13_lv_pmos w=20u l=0.3u ng=4 m=1   ; matched to M1
* --- common-mode feedback ----------------------------------------------------
XRA1 c1 s gnd rppd w=0.5u l=19.19u     ; 10 k: senses the collector common mode, loads the gain by 6 % only
XRA2 c2 s gnd rppd w=0.5u l=19.19u     ; matched to RA1
XRT1 d r gnd rppd w=0.5u l=4.22u       ; 2.3 k: 20 uA * 2.3 k = 45 mV: the collectors' target below d (75 mV put the pair at Vcb -0.12 V in the clocked run)
XRT2 r ce gnd rppd w=0.5u l=73.68u     ; 38 k: taps Vbe(Q6) / 38 k = 20 uA, independent of VCC
XQ5 g3 s ce gnd npn13G2 Nx=1           ; error pair, 25 uA a side: smallest device, least load on s
XQ6 x r ce gnd npn13G2 Nx=1            ; matched to Q5
XRCE ce gnd gnd rppd w=0.5u l=44.49u   ; 23 k: about 70 uA error-pair tail (only sets loop gain, mirror fixes balance)
XM3 g3 g3 vcc vcc sg13_lv_pmos w=4u l=0.5u ng=1 m=1   ; mirror diode, 25 uA at Vsg 0.64 V (Q5 Vcb >= +0.2 V)
XM4 x g3 vcc vcc sg13_lv_pmos w=4u l=0.5u ng=1 m=1    ; mirror output: x is the high-gain node driving M1/M2
XCX x vcc cap_cmim w=26u l=26u         ; 1 pF to vcc: dominant pole, CM loop first order (tau about 1.5 ns); keeps Vsg quiet on supply noise
* --- output followers ---------------------------------------------------------
XQR vcc vcc rail gnd npn13G2 Nx=10     ; rail diode, with XQR2 Nx = 20 for 6 mA: 0.3 mA an emitter puts the rail high enough
XQR2 vcc vcc rail gnd npn13G2 Nx=10    ;   for follower Vcb >= -0.2 V at the peaks (two instances: one Nx=16 stalled the solver)
XCR rail vcc cap_cmim w=30u l=30u      ; 1.35 pF: supplies the followers' load-charging current peaks
XQF1 rail c2 outp gnd npn13G2 Nx=4     ; 0.75 mA an emitter; Nx=4 for 8 mA peaks into the sampler (2 mA an emitter) and less self-heating
XQF2 rail c1 outn gnd npn13G2 Nx=4     ; matched to QF1
* --- output shunt capacitors ------------------------------------------------
XCOP outp gnd cap_cmim w=20u l=20u     ; 0.6 pF: takes the ADC gate's turn-off charge at the sampling instant (the
XCON outn gnd cap_cmim w=20u l=20u     ;   glitch fell 2.5x, HD3 -56 -> -62 dBc, Design failures, F8); follower re x 0.8 pF is 7 ps
VSFP outp i_ofp 0                      ; strap: the pull-down port is the outp net (a wire in layout)
VSFN outn i_ofn 0                      ; strap: the pull-down port is the outn net
.ends tha_outbuf

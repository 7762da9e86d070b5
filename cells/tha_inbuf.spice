.subckt tha_inbuf vcc gnd inp inn vcas i_main i_comp rlp rln bleed
* termination
XRt1 inp ctap gnd rppd w=8u l=1.28u    ; 50.3 ohm
XRt2 ctap inn gnd rppd w=8u l=1.28u
XCt ctap gnd cap_cmim w=36u l=36u      ; 2 pF: common-mode noise sees 25 ohm
* main pair
* sixteen emitters a side at 0.19 mA: an emitter's power swings with the
* signal and its Vbe follows its heat over about 11 ns, a memory that the
* crossed comp pair's heat then mostly cancels; four a side left 4 mV in the
* first held sample after a full-scale step
XQ1p1 c1p inp e1p gnd npn13G2 Nx=1     ; 0.28 mA at the full-scale peak
XQ1p2 c1p inp e1p gnd npn13G2 Nx=1
XQ1p3 c1p inp e1p gnd npn13G2 Nx=1
XQ1p4 c1p inp e1p gnd npn13G2 Nx=1
XQ1p5 c1p inp e1p gnd npn13G2 Nx=1
XQ1p6 c1p inp e1p gnd npn13G2 Nx=1
XQ1p7 c1p inp e1p gnd npn13G2 Nx=1
XQ1p8 c1p inp e1p gnd npn13G2 Nx=1
XQ1p9 c1p inp e1p gnd npn13G2 Nx=1
XQ1p10 c1p inp e1p gnd npn13G2 Nx=1
XQ1p11 c1p inp e1p gnd npn13G2 Nx=1
XQ1p12 c1p inp e1p gnd npn13G2 Nx=1
XQ1p13 c1p inp e1p gnd npn13G2 Nx=1
XQ1p14 c1p inp e1p gnd npn13G2 Nx=1
XQ1p15 c1p inp e1p gnd npn13G2 Nx=1
XQ1p16 c1p inp e1p gnd npn13G2 Nx=1
XQ1n1 c1n inn e1n gnd npn13G2 Nx=1
XQ1n2 c1n inn e1n gnd npn13G2 Nx=1
XQ1n3 c1n inn e1n gnd npn13G2 Nx=1
XQ1n4 c1n inn e1n gnd npn13G2 Nx=1
XQ1n5 c1n inn e1n gnd npn13G2 Nx=1
XQ1n6 c1n inn e1n gnd npn13G2 Nx=1
XQ1n7 c1n inn e1n gnd npn13G2 Nx=1
XQ1n8 c1n inn e1n gnd npn13G2 Nx=1
XQ1n9 c1n inn e1n gnd npn13G2 Nx=1
XQ1n10 c1n inn e1n gnd npn13G2 Nx=1
XQ1n11 c1n inn e1n gnd npn13G2 Nx=1
XQ1n12 c1n inn e1n gnd npn13G2 Nx=1
XQ1n13 c1n inn e1n gnd npn13G2 Nx=1
XQ1n14 c1n inn e1n gnd npn13G2 Nx=1
XQ1n15 c1n inn e1n gnd npn13G2 Nx=1
XQ1n16 c1n inn e1n gnd npn13G2 Nx=1
XRm1p e1p i_main gnd rppd w=4u l=1.60u ; 121 ohm: Wm = 3 mA x 123 ohm + VT = 0.39 V
XRm1n e1n i_main gnd rppd w=4u l=1.60u
* crossed comp pair
XQ2p1 c1n inp e2p gnd npn13G2 Nx=1     ; 0.52 mA a side, 80 % modulated at full scale
XQ2p2 c1n inp e2p gnd npn13G2 Nx=1
XQ2n1 c1p inn e2n gnd npn13G2 Nx=1
XQ2n2 c1p inn e2n gnd npn13G2 Nx=1
* 436 ohm puts the full-scale null of the large-signal sweep at the 1.04 mA
* that tha_bias's 35 fingers give (design/inbuf_perturbation.csv)
XRc2p e2p i_comp gnd rppd w=2u l=3.10u
XRc2n e2n i_comp gnd rppd w=2u l=3.10u
* the drawn main emitters' lanes lag the main pair's cubic; 40 fF on the comp
* emitters brings the comp pair's into phase (core_hd3 on the extracted core,
* scanned from 15 to 60 fF)
XCc2p e2p gnd cap_cmim w=5.1u l=5.1u   ; 40 fF
XCc2n e2n gnd cap_cmim w=5.1u l=5.1u
* cascodes
* eight emitters a side at 0.26 mA: the low Vbe leaves room for both the
* pairs' Vcb at the input peak and the cascodes' Vcb in hold
XQ3p1 rln vcas c1p gnd npn13G2 Nx=1
XQ3p2 rln vcas c1p gnd npn13G2 Nx=1
XQ3p3 rln vcas c1p gnd npn13G2 Nx=1
XQ3p4 rln vcas c1p gnd npn13G2 Nx=1
XQ3p5 rln vcas c1p gnd npn13G2 Nx=1
XQ3p6 rln vcas c1p gnd npn13G2 Nx=1
XQ3p7 rln vcas c1p gnd npn13G2 Nx=1
XQ3p8 rln vcas c1p gnd npn13G2 Nx=1
XQ3n1 rlp vcas c1n gnd npn13G2 Nx=1
XQ3n2 rlp vcas c1n gnd npn13G2 Nx=1
XQ3n3 rlp vcas c1n gnd npn13G2 Nx=1
XQ3n4 rlp vcas c1n gnd npn13G2 Nx=1
XQ3n5 rlp vcas c1n gnd npn13G2 Nx=1
XQ3n6 rlp vcas c1n gnd npn13G2 Nx=1
XQ3n7 rlp vcas c1n gnd npn13G2 Nx=1
XQ3n8 rlp vcas c1n gnd npn13G2 Nx=1
* bleed
* 1.2 mA of the pairs' current comes from tha_bias's bleed mirror, not
* through RL: with the followers' bypass current the RL node sits about
* 0.07 V higher, in hold too. The mirror is off until the main sink
* saturates, so nothing lifts the collectors of a pair that carries less
* than its bleed. Fed from one source, each resistor loads its 13 ohm node
* as it would from a supply, 2 % of the signal; the cascode's Vbe makes that
* share cubic, so a smaller resistor costs hd3 (480 ohm, 2 dB at typ)
XRbleedp bleed c1p gnd rppd w=4u l=8.40u ; 560 ohm: 0.71 V leaves the mirror 0.34 V at fast_hot
XRbleedn bleed c1n gnd rppd w=4u l=8.40u
* loads
XRLp vcc rlp gnd rppd w=8u l=2.29u     ; 83 ohm: gain into the hold node 0.45
XRLn vcc rln gnd rppd w=8u l=2.29u
.ends tha_inbuf

.subckt tha_inbuf vcc gnd inp inn vcas i_main i_comp rlp rln
* termination
XRt1 inp ctap gnd rppd w=8u l=1.28u    ; 50.3 ohm
XRt2 ctap inn gnd rppd w=8u l=1.28u
XCt ctap gnd cap_cmim w=36u l=36u      ; 2 pF: common-mode noise sees 25 ohm
* main pair
XQ1p1 c1p inp e1p gnd npn13G2 Nx=1     ; 0.75 mA an emitter, 1.13 mA at the full-scale peak
XQ1p2 c1p inp e1p gnd npn13G2 Nx=1
XQ1p3 c1p inp e1p gnd npn13G2 Nx=1
XQ1p4 c1p inp e1p gnd npn13G2 Nx=1
XQ1n1 c1n inn e1n gnd npn13G2 Nx=1
XQ1n2 c1n inn e1n gnd npn13G2 Nx=1
XQ1n3 c1n inn e1n gnd npn13G2 Nx=1
XQ1n4 c1n inn e1n gnd npn13G2 Nx=1
XRm1p e1p i_main gnd rppd w=4u l=1.51u ; 115 ohm: Wm = 3 mA x 122 ohm + VT = 0.39 V
XRm1n e1n i_main gnd rppd w=4u l=1.51u
* crossed comp pair
XQ2p1 c1n inp e2p gnd npn13G2 Nx=1     ; 0.52 mA a side, 80 % modulated at full scale
XQ2p2 c1n inp e2p gnd npn13G2 Nx=1
XQ2n1 c1p inn e2n gnd npn13G2 Nx=1
XQ2n2 c1p inn e2n gnd npn13G2 Nx=1
* 438 ohm puts the full-scale null of the large-signal sweep at the 1.04 mA
* that tha_bias's 35 fingers give (design/inbuf_perturbation.csv)
XRc2p e2p i_comp gnd rppd w=2u l=3.10u
XRc2n e2n i_comp gnd rppd w=2u l=3.10u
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
* 1.4 mA of the pairs' current comes from vcc, not through RL, which lifts
* the RL node's lowest level by 0.12 V; it loads a 13 ohm node, under 2 %
XRbleedp vcc c1p gnd rppd w=4u l=11.78u ; 783 ohm
XRbleedn vcc c1n gnd rppd w=4u l=11.78u
* loads
XRLp vcc rlp gnd rppd w=8u l=2.29u     ; 83 ohm: gain into the hold node 0.45
XRLn vcc rln gnd rppd w=8u l=2.29u
.ends tha_inbuf

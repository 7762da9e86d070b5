* tha_inbuf: the input buffer of beiholdstage.
* A degenerated npn13G2 pair (main, 3 mA a side) with a cross-coupled
* compensating pair (comp, 0.54 mA a side) on the same loads. The comp pair
* runs with a smaller W = I Rdeg + VT, so its cubic term is larger per unit of
* gain and, crossed, cancels the main pair's: to leading order when
* Im/Wm^4 = Ic/Wc^4, trimmed at full scale by the large-signal sweep of
* design/inbuf_perturbation.py (finding R8 of the design review).
* Both pairs are cascoded by npn13G2 on vcas (VCC - 0.32 V), so the RL node
* swing and the hold-phase drop do not reach the pairs' collectors.
* The 2 x 50 ohm termination sits across inp/inn, its centre tap decoupled.
*
* Ports: rlp and rln are the RL nodes (rlp rises with inp).
.subckt tha_inbuf vcc gnd inp inn vcas i_main i_comp rlp rln
* ---- termination: 2 x 50 ohm rppd (8u x 1.28u: 50.3 ohm at typ), centre tap
* ---- decoupled by 2 pF cap_cmim to gnd so common-mode noise sees 25 ohm
XRt1 inp ctap gnd rppd w=8u l=1.28u
XRt2 ctap inn gnd rppd w=8u l=1.28u
XCt ctap gnd cap_cmim w=36u l=36u
* ---- main pair: 3 mA a side on Nx=3 (1 mA an emitter: 302 GHz in
* ---- design/ft_table.csv, row 1.000; 1.5 mA an emitter at the full-scale
* ---- peak, 328 GHz, under the 2.5 mA rule).
* ---- Wm = Im Rm + VT = 0.40 V: modulation 0.2/0.4 = 0.5 at full scale.
XQ1p1 c1p inp e1p gnd npn13G2 Nx=1
XQ1p2 c1p inp e1p gnd npn13G2 Nx=1
XQ1p3 c1p inp e1p gnd npn13G2 Nx=1
XQ1p4 c1p inp e1p gnd npn13G2 Nx=1
XQ1n1 c1n inn e1n gnd npn13G2 Nx=1
XQ1n2 c1n inn e1n gnd npn13G2 Nx=1
XQ1n3 c1n inn e1n gnd npn13G2 Nx=1
XQ1n4 c1n inn e1n gnd npn13G2 Nx=1
* Rm 4u x 1.51u rppd = 115 ohm; with re (9.5 ohm for Nx=3) W = 0.40 V
XRm1p e1p i_main gnd rppd w=4u l=1.51u
XRm1n e1n i_main gnd rppd w=4u l=1.51u
* ---- comp pair: 0.54 mA a side on Nx=1 (0.95 mA peak). Wc = 0.26 V, so
* ---- Ic = Im (Wc/Wm)^4 = 0.54 mA; gain cost (Wc/Wm)^3 = 0.27. The tail
* ---- i_comp = 1.08 mA is the full-scale minimum of the large-signal sweep
* ---- (design/inbuf_perturbation.csv: -93 dBc static at 1.08 mA, against the
* ---- perturbation's cubic null at 0.99 mA).
XQ2p1 c1n inp e2p gnd npn13G2 Nx=1
XQ2p2 c1n inp e2p gnd npn13G2 Nx=1
XQ2n1 c1p inn e2n gnd npn13G2 Nx=1
XQ2n2 c1p inn e2n gnd npn13G2 Nx=1
* Rc 2u x 3.08u rppd = 433 ohm
XRc2p e2p i_comp gnd rppd w=2u l=3.08u
XRc2n e2n i_comp gnd rppd w=2u l=3.08u
* ---- tails: the degeneration resistors meet on the sinks i_main and i_comp


* ---- cascodes: Nx=3 for 3.54 mA (1.2 mA an emitter, 1.6 mA at the peak);
* ---- base on vcas = VCC - 0.32 V, so the pairs' Vcb stays near -0.19 V at the
* ---- input peak and the cascode's Vcb in hold near -0.2 V.
XQ3p1 rln vcas c1p gnd npn13G2 Nx=1
XQ3p2 rln vcas c1p gnd npn13G2 Nx=1
XQ3p3 rln vcas c1p gnd npn13G2 Nx=1
XQ3p4 rln vcas c1p gnd npn13G2 Nx=1
XQ3n1 rlp vcas c1n gnd npn13G2 Nx=1
XQ3n2 rlp vcas c1n gnd npn13G2 Nx=1
XQ3n3 rlp vcas c1n gnd npn13G2 Nx=1
XQ3n4 rlp vcas c1n gnd npn13G2 Nx=1
* ---- loads: RL = 83 ohm (8u x 2.29u rppd): gain into the hold node
* ---- RL (Im/Wm - Ic/Wc) = 0.45; 3.54 mA x 83 = 0.29 V below VCC.
XRLp vcc rlp gnd rppd w=8u l=2.29u
XRLn vcc rln gnd rppd w=8u l=2.29u
.ends tha_inbuf

.subckt tha_outbuf vcc gnd hp hn outp outn i_ob
* degenerated pair
XQ1 c1 hp e1 gnd npn13G2 Nx=8          ; 0.18 mA an emitter: Vbe 25 mV under three emitters, for the cold window
XQ2 c2 hn e2 gnd npn13G2 Nx=8          ; one device a side, the least collector capacitance
XRE1 e1 i_ob gnd rppd w=4u l=3.461u    ; 242 ohm, 230 ohm with RM1: W = 0.37 V at 1.5 mA
XRE2 e2 i_ob gnd rppd w=4u l=3.461u
XCE e1 e2 cap_cmim w=6.5u l=6.5u       ; 63 fF: zero against the collector pole and the drawn core's lanes, no peaking
* collector loads
XQD vcc vcc d gnd npn13G2 Nx=1         ; d one Vbe below vcc
XRBL d gnd gnd rppd w=0.5u l=11.8u     ; 0.4 mA through QD
XRV1 vcc c1 gnd rppd w=2u l=5.378u     ; 730 ohm: most of the collector current, linear
XRV2 vcc c2 gnd rppd w=2u l=5.378u
XRC1 d c1 gnd rppd w=0.5u l=4.25u      ; 2.3 k: a 0.52 k load, gain 2.0 to the outputs
XRC2 d c2 gnd rppd w=0.5u l=4.25u
XM1 c1 x vcc vcc sg13_lv_pmos w=20u l=0.3u ng=4 m=1   ; trim, about 0.25 mA: low overdrive, saturated at the swing's low end
XM2 c2 x vcc vcc sg13_lv_pmos w=20u l=0.3u ng=4 m=1
* collector level from the bases
* hp sits where the core's load drop puts it, which moves with the supply;
* the collectors follow hp through the pair's emitters, not vcc
XRM1 e1 mean gnd rppd w=0.5u l=8.98u   ; 4.7 k: the emitters' mean plus 0.28 V
XRM2 e2 mean gnd rppd w=0.5u l=8.98u
XQL lift lift mean gnd npn13G2 Nx=1    ; 0.12 mA, near the pair's density: one Vbe back up
XRT vcc lift gnd rppd w=0.5u l=13.9u   ; 7.2 k: lift a quarter of vcc - hp above the bases
XCT lift vcc cap_cmim w=26u l=26u      ; 1 pF: 2 ns, under the hold nodes' clock ripple
* common-mode loop
XRA1 c1 s gnd rppd w=0.5u l=19.19u     ; 10 k: the collectors' mean, 5 % of the load
XRA2 c2 s gnd rppd w=0.5u l=19.19u
XQ5 g3 s ce gnd npn13G2 Nx=1           ; 35 uA a side
XQ6 x lift ce gnd npn13G2 Nx=1
XRCE ce gnd gnd rppd w=0.5u l=44.49u   ; 23 k: sets the loop gain only
XM3 g3 g3 vcc vcc sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XM4 x g3 vcc vcc sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XCX x vcc cap_cmim w=26u l=26u         ; 1 pF: dominant pole, unity gain near 150 MHz
* followers
XRRAIL vcc rail gnd rppd w=8u l=4.815u ; 165 ohm: 0.72 V at 4.5 mA, follower Vcb above -0.1 V at the top of the swing
XQR vcc vcc rail gnd npn13G2 Nx=10     ; clamp where RRAIL and the sinks run high
XQR2 vcc vcc rail gnd npn13G2 Nx=10
XCR rail vcc cap_cmim w=36.51u l=36.51u   ; 2 pF: the sampler's current peaks
XQF1 rail c2 outp gnd npn13G2 Nx=10    ; 2.2 mA on ten emitters: little heat an emitter
XQF2 rail c1 outn gnd npn13G2 Nx=10
* outputs
* a follower heats as its output falls; the resistor between the outputs
* raises its current as its Vce falls, so its power and Vbe stay put
XRX outp outn gnd rppd w=2u l=5.765u   ; 780 ohm: with the sampler, about 2 Vce over the sink current
XCOP outp gnd cap_cmim w=24.49u l=24.49u   ; 0.9 pF: takes the sampler gate's charge
XCON outn gnd cap_cmim w=24.49u l=24.49u
.ends tha_outbuf

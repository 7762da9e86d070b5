.subckt tha_sef vcc gnd rl rlo ck_t ck_h vcas_h i_sw h
* follower
* D = 1.53 mA x (RL + RB) = 0.43 V: at 85 C QF's Vbe in hold stays 0.36 V
* under its track value, about 10 nA into Ch; 0.60 V left Q_t, Q_h and Q_hc
* no common window at cold
XRB rl b gnd rppd w=2u l=1.25u         ; 197 ohm
XQF1 vcc b e gnd npn13G2 Nx=1          ; 0.51 mA an emitter, up to 1.35 mA at the track edge
XQF2 vcc b e gnd npn13G2 Nx=1
XQF3 vcc b e gnd npn13G2 Nx=1
XRs e h gnd rsil w=4u l=2u             ; 5.7 ohm: damps QF's inductive output against Ch
* hold capacitor
XCh1 h gnd cap_cmim w=11.5u l=11.5u    ; 0.8 pF in four units, set by bandwidth (design/hold_cap.csv)
XCh2 h gnd cap_cmim w=11.5u l=11.5u
XCh3 h gnd cap_cmim w=11.5u l=11.5u
XCh4 h gnd cap_cmim w=11.5u l=11.5u
XCFF rlo h cap_cmim w=2.3u l=2.3u      ; 8 fF, QF's base-emitter capacitance in hold
* steering pair
XQt1 e ck_t i_sw gnd npn13G2 Nx=1      ; 0.77 mA an emitter
XQt2 e ck_t i_sw gnd npn13G2 Nx=1
XQh1 ch ck_h i_sw gnd npn13G2 Nx=1
XQh2 ch ck_h i_sw gnd npn13G2 Nx=1
* hold cascode
XQhc1 b vcas_h ch gnd npn13G2 Nx=1     ; four for a low Vbe: 1.95 mA in hold, 0.42 mA in track
XQhc2 b vcas_h ch gnd npn13G2 Nx=1
XQhc3 b vcas_h ch gnd npn13G2 Nx=1
XQhc4 b vcas_h ch gnd npn13G2 Nx=1
* bypass
* 0.42 mA from ch to the tail in both phases: it keeps Q_hc on, so ch has a
* level in track, and its drop in RL and RB takes back the bleed's lift of
* the hold node, to within 6 mV
XRbypass ch i_sw gnd rppd w=1u l=7.2u  ; 1.94 k
.ends tha_sef

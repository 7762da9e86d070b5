* tha_clkbuf -- differential clock buffer of the beiholdstage track-and-hold
*
* clkp above clkn is TRACK: ck_t high, ck_h low; hold is the reverse.
* Input: common mode VCC - 0.75 V, 0.6 Vppd, from 50 ohm (no on-chip termination).
* Levels at typ: ck high = VCC - 1.60 V, ck low = VCC - 1.95 V, ck_t - ck_h = +/-0.35 V.
* Every level hangs from vcc through resistor drops and one Vbe, so no Vce follows
* the supply.  The high level is VCC - Vbe - 0.73 V (RCM + RT): it tracks one Vbe.
*
* Sink ports (current flows from the port into the bias block, which adds any
* series rppd or cascode it needs; the ports here are the nets themselves):
*   i_ck   1.5 mA pair tail = common emitter, VCC - 1.61 V typ (1.69 V; 1.31 V at slow_cold)
*   i_ckt  1.2 mA pull-down = the ck_t line, 1.35..1.70 V typ (0.88..1.26 V at slow_cold); same for i_ckh
*
.subckt tha_clkbuf vcc gnd clkp clkn ck_t ck_h i_ck i_ckt i_ckh
* --- switching pair, no degeneration: +/-0.3 V of drive is 12 VT, a full switch -----
XQ1 cn clkp e gnd npn13G2 Nx=1       ; 1.5 mA on one emitter, at the fT peak (1-1.5 mA an emitter)
XQ2 cp clkn e gnd npn13G2 Nx=1       ; matched to Q1
VSK e i_ck 0                         ; strap: the tail port is the common emitter (a wire in layout)
* --- loads: shared common-mode drop, then the differential swing -----------------------
XRCM vcc top gnd rppd w=4u l=1.78u   ; 133 ohm: 0.2 V of common mode at 1.5 mA; keeps the on device at Vcb >= -0.02 V (cold)
XRLP top cp gnd rppd w=2u l=1.41u    ; 218 ohm: 0.33 V of swing at 1.5 mA, ck_t - ck_h about 0.3 V
XRLN top cn gnd rppd w=2u l=1.41u    ; matched to RLP
* --- one emitter follower per phase, collectors on a rail fc just below vcc -------------
XRFC vcc fc gnd rppd w=4u l=0.74u    ; 64 ohm: drops 0.15 V of the 2.4 mA, so the low-phase follower's Vce
*                                      (0.55 V + Vbe - 0.15 V) is 1.38 V at -20 C, not 1.55 V; its Vcb stays >= +0.03 V
XCFC fc vcc cap_cmim w=20u l=20u     ; 600 fF to vcc: holds fc through the follower current steps; fc follows the supply
XQT fc cp ft gnd npn13G2 Nx=1        ; ck_t follower, 1.2 mA on one emitter (fT peak); 1.8 mA peak on the edges
XQH fc cn fh gnd npn13G2 Nx=1        ; ck_h follower, matched to QT
XRT ft ck_t gnd rppd w=2u l=2.25u    ; 328 ohm: 0.39 V at 1.2 mA; with RCM 0.59 V in all below one Vbe
XRH fh ck_h gnd rppd w=2u l=2.25u    ; matched to RT
XCT ft ck_t cap_cmim w=20u l=20u     ; 600 fF speed-up across RT, about nine times the ck-line load: the line
*                                      steps near its level, so the steering tail does not lag it by 0.1 V
XCH fh ck_h cap_cmim w=20u l=20u     ; matched to XCT
VSKT ck_t i_ckt 0                    ; strap: the pull-down port is the ck_t line (a wire in layout)
VSKH ck_h i_ckh 0                    ; strap: the pull-down port is the ck_h line
.ends tha_clkbuf

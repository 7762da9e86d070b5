.subckt tha_clkbuf vcc gnd clkp clkn ck_t ck_h i_ck
* switching pair
* 0.3 V of drive is 12 VT, a full switch; the common emitter is the tail port
XQ1 cn clkp i_ck gnd npn13G2 Nx=1    ; 1.5 mA on one emitter, at the fT peak
XQ2 cp clkn i_ck gnd npn13G2 Nx=1
* loads
XRCM vcc top gnd rppd w=4u l=1.78u   ; 133 ohm: 0.2 V of common mode, the on device's Vcb above -0.02 V cold
XRLP top cp gnd rppd w=2u l=1.41u    ; 218 ohm: ck_t - ck_h about 0.3 V
XRLN top cn gnd rppd w=2u l=1.41u
* followers
* their collectors share a rail 0.15 V below vcc, so the low-phase
* follower's Vce stays 1.38 V at -20 C (Design failures, F6)
XRFC vcc fc gnd rppd w=4u l=0.74u    ; 64 ohm at 2.4 mA
XCFC fc vcc cap_cmim w=20u l=20u     ; 600 fF: holds fc through the current steps
XQT fc cp ft gnd npn13G2 Nx=1        ; 1.2 mA on one emitter
XQH fc cn fh gnd npn13G2 Nx=1
* level drops
* the high level is VCC - Vbe - 0.59 V (RCM + RT), so it tracks one Vbe;
* the ck_t and ck_h lines are the bias block's pull-down ports
XRT ft ck_t gnd rppd w=2u l=2.25u    ; 328 ohm: 0.39 V at 1.2 mA
XRH fh ck_h gnd rppd w=2u l=2.25u
XCT ft ck_t cap_cmim w=20u l=20u     ; 600 fF, nine times the ck-line load: the line steps to its level (Design failures, F16)
XCH fh ck_h cap_cmim w=20u l=20u
.ends tha_clkbuf

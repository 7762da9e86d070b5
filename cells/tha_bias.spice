* tha_bias: bias block of the beiholdstage track-and-hold (IHP SG13G2)
*
* A 100 uA reference enters pin iref into a diode-connected lv nmos; its gate
* line (node iref, 0.337 V typ) drives one lv nmos sink per i_* port.
*
* Mirror finger: sg13_lv_nmos W = 13 um, L = 2 um; every mirror device is a
* whole number of these fingers (w = 13u * ng), so each ratio is a finger
* count and tracks over process and temperature. The diode has 4 fingers
* (25 uA each, 1.92 uA/um). From design/gmid_table.csv (typ, Vds 0.6 V):
*   nmos,2.0,0.320,1.584,12.514,0.1588,0.4826,41.1
*   nmos,2.0,0.340,2.012,11.434,0.1692,0.5635,40.8
* i.e. Vgs ~0.337 V, weak-to-moderate inversion, gm/ID ~12 /V, gm/gds ~40.
* 1.92 uA/um is the densest point whose PSP vdss stays <= 0.15 V at
* slow_cold (0.148 V), which i_main needs (its port falls to 0.31 V there).
* L = 2 um: Va ~4.7 V at 0.8 V; a longer L gains little Va (4 um: 6 V,
* 10 um: 8 V) but doubles the width and the drain capacitance at the same
* Vdsat. The diode sits at Vds = Vgs = 0.337 V, the sinks higher; DIBL then
* adds ~13 % at 0.8 V, so finger counts are trimmed to each port's typical
* voltage. (The diode's own Vds is its Vgs, 0.28 V at fast_hot: saturated by
* construction, so the 0.3 V floor, a sink's saturation margin, does not bind.)
*
* Ports beyond the lv drain window (0.3..1.5 V) get a small, dense
* sg13_lv_nmos cascode that takes the excess voltage: on the ground-referenced
* gate bias vcnl for i_ck, i_ckt, i_ckh (with an rppd above each), and on
* vcno, which follows the output level, for i_ofp, i_ofn (see there).
* vcnl is a diode at the cascodes' density stacked on an
* rppd, fed from vcc by an rppd: the two rppd set the bottom sinks' Vds
* (~0.45 V typ) by their ratio, so it does not move with the rppd corner.
*
* vcas, vcas_h: VCC-referenced bias for the core's cascodes, an rppd drop
* from vcc carrying a mirrored ~310 / ~370 uA, mirror drain behind an rppd.
*
* Overhead from vcc (typ): iref 100 uA + vcas 315 + vcas_h 372
* + vcnl 40 uA + vcno 100 uA = 0.93 mA; 24 mA typ with the sinks.

.subckt tha_bias vcc gnd iref vcas vcas_h i_main i_comp i_swp i_swn i_ck i_ckt i_ckh i_ob i_ofp i_ofn

* ---- reference diode and gate line ----
* 4 fingers x 25 uA = 100 uA: line at 0.337 V typ (0.39 slow_cold, 0.28 fast_hot)
XMREF iref iref gnd gnd sg13_lv_nmos w=52u l=2u ng=4
* line decoupling, 2 pF: the sinks' own gate area (~1000 fingers, 26 000 um2)
* already puts ~160 pF on the line; the MIM sits at the diode as a short,
* low-inductance return for kicks from the switched tails
XCREF iref gnd cap_cmim w=36u l=36u

* ---- tail sinks straight onto the port (port stays inside 0.3..1.5 V) ----
* i_main 6.0 mA at 0.80 V: 210 fingers (2730 um). No series R, no cascode
* (0.31 V port at slow_cold). gout 1.35 mS, drain 1.4 pF: no lv nmos reaches
* 0.1 mS here (Va <= 8 V even at L = 10 um)
XMMAIN i_main iref gnd gnd sg13_lv_nmos w=2730u l=2u ng=210
* i_comp 1.04 mA at 0.99 V: 35 fingers, at the full-scale null of the
* input buffer's large-signal sweep with its comp degeneration
XMCOMP i_comp iref gnd gnd sg13_lv_nmos w=455u l=2u ng=35
* i_swp, i_swn 1.95 mA at 0.94 V: 66 fingers, QF's 1.53 mA and the 0.42 mA
* of the follower's bypass; the wide, low-density device and its ~0.45 pF
* drain soak up the steering kick
XMSWP i_swp iref gnd gnd sg13_lv_nmos w=858u l=2u ng=66
XMSWN i_swn iref gnd gnd sg13_lv_nmos w=858u l=2u ng=66
* i_ob 3.0 mA at 0.90 V (0.35..1.46 V over corners, inside the window): 103 fingers
XMOB i_ob iref gnd gnd sg13_lv_nmos w=1339u l=2u ng=103

* ---- lv-cascoded sinks on vcnl ----
* Ports above the lv drain window get a dense lv cascode (L 0.5 um,
* 20 uA/um, as the clock-line ones below) whose gate sits on vcnl, so the
* bottom sink keeps ~0.45 V and the cascode takes the rest.
* i_ck 1.5 mA, port ~1.85 V typ: 58 lv fingers, an 80 um cascode and a
* 233 ohm rppd (0.35 V) above it: cascode Vds ~1.05 V typ
XMCK ck_s iref gnd gnd sg13_lv_nmos w=754u l=2u ng=58
XMCKC ck_c vcnl ck_s gnd sg13_lv_nmos w=80u l=0.5u ng=8
XRCK i_ck ck_c gnd rppd w=4u l=3.06u
* i_ofp, i_ofn 3.0 mA: the port is the output itself, VCC - 2 Vbe - 45 mV,
* 1.55 V +/- 0.2 V at typ but 1.10 V at slow_cold and 1.97 V at fast_hot,
* wider than one lv window (second review, case 2). So these cascodes' gate
* line vcno follows the output level, and the bottom sink's drain with it:
* 117 lv fingers under a 150 um cascode, each device's Vds near 0.6 to 0.9 V
* at typ; vce bench: lv_vds_max_v, lv_vds_min_v at every corner
XMOFP ofp_s iref gnd gnd sg13_lv_nmos w=1521u l=2u ng=117
XMOFPC i_ofp vcno ofp_s gnd sg13_lv_nmos w=150u l=0.5u ng=15
XMOFN ofn_s iref gnd gnd sg13_lv_nmos w=1521u l=2u ng=117
XMOFNC i_ofn vcno ofn_s gnd sg13_lv_nmos w=150u l=0.5u ng=15
* ---- vcno: the output level less about 0.12 V ----
* Two diode-connected npn13G2 from vcc (Nx=1, 0.1 mA: Vbe 0.79 V, ft table
* row 0.100) give VCC - 2 Vbe, as the outputs are; the rppd divider takes
* 0.84 of it, which lands near outp - 0.12 V at typ, slow_cold and fast_hot,
* so the cascode's source (the sink's drain) sits about 0.65 V below the
* output wherever the corner puts it
* 2.9 k on top and 14.1 k below the diodes: 0.84 of VCC - 2 Vbe, about
* 0.1 mA. The top resistor also bounds the diodes' current from the first
* iteration on (with the diodes straight on vcc the operating point failed in
* some mismatch samples: Design failures, F14)
XRO1 vcc o1 gnd rppd w=0.5u l=5.39u
XQO1 o1 o1 o2 gnd npn13G2 Nx=1
XQO2 o2 o2 vcno gnd npn13G2 Nx=1
XRO2 vcno gnd gnd rppd w=0.5u l=27.27u
* 1 pF to gnd: holds vcno against the outputs' kicks through the cascodes' Cgd
XCO vcno gnd cap_cmim w=26u l=26u

* ---- clock-line sinks on vcnl ----
* i_ckt, i_ckh 1.2 mA, port 1.35..1.70 V each half period: 46 lv fingers,
* then a dense lv cascode (60 um, L 0.5 um, 20 uA/um, gmid row
* nmos,0.5,0.500,20.58,7.491,0.2313: Vdsat 0.23 V; six 10 um fingers
* sharing three drains, areas as drawn) and a 230 ohm rppd (0.27 V) that
* widens the port range to ~1.0..2.3 V; the clock line sees ~70 fF
XMCKT ckt_s iref gnd gnd sg13_lv_nmos w=598u l=2u ng=46
XMCKTC ckt_c vcnl ckt_s gnd sg13_lv_nmos w=60u l=0.5u ng=6 ad=11.4p pd=62.3u as=14.4p ps=82.9u
XRCKT i_ckt ckt_c gnd rppd w=4u l=3.28u
XMCKH ckh_s iref gnd gnd sg13_lv_nmos w=598u l=2u ng=46
XMCKHC ckh_c vcnl ckh_s gnd sg13_lv_nmos w=60u l=0.5u ng=6 ad=11.4p pd=62.3u as=14.4p ps=82.9u
XRCKH i_ckh ckh_c gnd rppd w=4u l=3.28u

* ---- lv cascode gate bias vcnl (0.98 V typ) ----
* 40 uA from vcc through 57.5 k into a 2 um lv diode (20 uA/um, as the
* cascodes) standing on 10 k: clock sinks' bottom Vds = 0.45 V typ
XRNLF vcc vcnl gnd rppd w=0.5u l=112.95u
XMNL vcnl vcnl nl_s gnd sg13_lv_nmos w=2u l=0.5u ng=1
XRNLB nl_s gnd gnd rppd w=0.5u l=19.42u

* ---- vcas = VCC - 0.30 V: 315 uA (11 fingers) in 0.93 k ----
* about 1 k so that 25 uA of base current moves vcas by 25 mV; VCC - 0.30 V
* splits the Vcb window between the input pairs (input peak) and their
* cascodes (RL node in hold): -0.18 V each at fast_cold (vce bench)
XRVC vcc vcas gnd rppd w=2u l=6.89u
* 6.99 k puts the mirror drain at ~0.8 V typ, 0.5 V at 2.97 V, 1.2 V at 3.63 V
XRVCS vcas vc_d gnd rppd w=0.5u l=13.48u
XMVC vc_d iref gnd gnd sg13_lv_nmos w=143u l=2u ng=11
* 3 pF to vcc: holds vcas against base-current steps
XCVC vcas vcc cap_cmim w=45u l=45u

* ---- vcas_h = VCC - 0.74 V: 372 uA (13 fingers) in 2.0 k ----
* ~370 uA (not 300) so that 10 uA of base current moves vcas_h by 21 mV
XRVH vcc vcas_h gnd rppd w=1u l=7.42u
* 4.73 k puts the mirror drain at ~0.8 V typ
XRVHS vcas_h vh_d gnd rppd w=0.5u l=8.83u
XMVH vh_d iref gnd gnd sg13_lv_nmos w=169u l=2u ng=13
XCVH vcas_h vcc cap_cmim w=45u l=45u

.ends tha_bias

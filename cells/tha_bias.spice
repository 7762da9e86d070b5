.subckt tha_bias vcc gnd iref vcas vcas_h i_main i_comp i_swp i_swn i_ck i_ckt i_ckh i_ob i_ofp i_ofn bleed

* reference
* every mirror device is a whole number of 13 um x 2 um fingers, so each ratio
* is a finger count; 25 uA a finger (1.92 uA/um) is the densest whose vdsat
* stays under 0.15 V at slow_cold (design/gmid_table.csv), and the sinks'
* counts are trimmed for the 13 % that drain-induced lowering adds at 0.8 V
XMREF reference reference gnd gnd sg13_lv_nmos w=52u l=2u ng=4   ; 100 uA, line 0.337 V typ, 0.39 V slow_cold, 0.28 V fast_hot
XRRC shifted reference gnd rppd w=1u l=1.45u   ; 0.42 k: the feed's drain 42 mV above the line, inside the lv Vds floor at fast_hot
XMRC iref iref shifted gnd sg13_lv_nmos w=26u l=4u ng=2   ; cascode level, one Vgs above

* local lines
* one 100 uA diode under 160 pF of sink gates was a 135 ns line, which the
* sinks' gate-drain charge lifted 36 to 50 mV over a supply ramp (Design
* failures, F36); each group of sinks has its own diode at 25 uA a finger, fed
* from a mirror of the reference, so it sits at the reference's level with
* ten times the conductance for its gates
* feed
XMFD feed_bottom reference gnd gnd sg13_lv_nmos w=51.35u l=2u ng=4   ; 100 uA: 1.25 % narrower for the lowering that its 42 mV higher drain adds
XMFDC feed_middle iref feed_bottom gnd sg13_lv_nmos w=26u l=4u ng=2   ; the feed's drain at the shifted level
XMFDT mirror_cascode tap_feed feed_middle gnd sg13_lv_nmos w=13u l=2u ng=1   ; takes half of the supply's swing
* pmos mirror
* the top devices' drains sit one Vsg below vcc, as the diode's, so each ratio
* is exact; the lower cascodes, on a tap of vcc, take the supply's swing
XMPD mirror mirror vcc vcc sg13_lv_pmos w=52u l=2u ng=4    ; Vsg 0.6 to 0.7 V
XMPDC mirror_cascode mirror_cascode mirror vcc sg13_lv_pmos w=52u l=1u ng=4
* taps
* the mims, in the resistors' ratio, hold the taps at their share of vcc
* against the lower cascodes' gate charge while vcc ramps
XRTA vcc tap_feed gnd rppd w=0.5u l=160.2u   ; 82.5 k: half of vcc, 20 uA
XRTB tap_feed tap_cascode gnd rppd w=0.5u l=48u   ; 24.8 k: 0.35 of vcc
XRTC tap_cascode gnd gnd rppd w=0.5u l=112.2u    ; 57.8 k
XCTA vcc tap_feed cap_cmim w=26u l=26u        ; 1 pF
XCTB tap_feed tap_cascode cap_cmim w=46.9u l=46.9u   ; 3.3 pF
XCTC tap_cascode gnd cap_cmim w=30.6u l=30.6u   ; 1.4 pF

* start links
* a path to each line before the mirror runs, which the operating point
* needs; no current flows once the lines have settled
XRLM reference main_line gnd rppd w=0.5u l=38.8u   ; 20 k
XRLS reference switch_line gnd rppd w=0.5u l=38.8u
XRLC reference clock_line gnd rppd w=0.5u l=38.8u
XRLO reference output_line gnd rppd w=0.5u l=38.8u

* tail line
XMPMT main_top mirror vcc vcc sg13_lv_pmos w=156u l=2u ng=12   ; 300 uA
XMPMC main_middle mirror_cascode main_top vcc sg13_lv_pmos w=156u l=1u ng=12
XMPML main_feed tap_cascode main_middle vcc sg13_lv_pmos w=78u l=0.5u ng=6   ; 50 uA a finger: little gate on the tap
XRPM main_feed main_line gnd rppd w=1u l=7.4u   ; 2 k: 0.6 V, the lower cascode's Vsd 0.3 to 1.5 V over the corners
XMDM main_line main_line gnd gnd sg13_lv_nmos w=156u l=2u ng=12

* switch line
XMPST switch_top mirror vcc vcc sg13_lv_pmos w=91u l=2u ng=7   ; 175 uA
XMPSC switch_middle mirror_cascode switch_top vcc sg13_lv_pmos w=91u l=1u ng=7
XMPSL switch_feed tap_cascode switch_middle vcc sg13_lv_pmos w=52u l=0.5u ng=4
XRPS switch_feed switch_line gnd rppd w=1u l=12.7u   ; 3.43 k
XMDS switch_line switch_line gnd gnd sg13_lv_nmos w=91u l=2u ng=7
* the mim is a short return at the diode for the switched tails' kicks
XCREF switch_line gnd cap_cmim w=36u l=36u    ; 2 pF

* clock line
XMPCT clock_top mirror vcc vcc sg13_lv_pmos w=104u l=2u ng=8   ; 200 uA
XMPCC clock_middle mirror_cascode clock_top vcc sg13_lv_pmos w=104u l=1u ng=8
XMPCL clock_feed tap_cascode clock_middle vcc sg13_lv_pmos w=52u l=0.5u ng=4
XRPC clock_feed clock_line gnd rppd w=1u l=11.1u   ; 3 k
XMDC clock_line clock_line gnd gnd sg13_lv_nmos w=104u l=2u ng=8

* output line
XMPOT output_top mirror vcc vcc sg13_lv_pmos w=169u l=2u ng=13   ; 325 uA
XMPOC output_middle mirror_cascode output_top vcc sg13_lv_pmos w=169u l=1u ng=13
XMPOL output_feed tap_cascode output_middle vcc sg13_lv_pmos w=91u l=0.5u ng=7
XRPO output_feed output_line gnd rppd w=1u l=6.85u   ; 1.85 k
XMDO output_line output_line gnd gnd sg13_lv_nmos w=169u l=2u ng=13

* tail sinks
* i_main has no room for a cascode (its port falls to 0.31 V at slow_cold):
* 1.35 mS of output conductance, which no lv nmos improves at any length
XMMAIN i_main main_line gnd gnd sg13_lv_nmos w=2730u l=2u ng=210   ; 6.0 mA at 0.80 V
* i_comp at the full-scale null of the input buffer's large-signal sweep
XMCOMP i_comp main_line gnd gnd sg13_lv_nmos w=455u l=2u ng=35     ; 1.04 mA at 0.99 V
XMSWP i_swp switch_line gnd gnd sg13_lv_nmos w=858u l=2u ng=66  ; 1.95 mA at 0.94 V: QF's 1.53 mA and the bypass's 0.42 mA; its 0.45 pF drain soaks up the steering kick
XMSWN i_swn switch_line gnd gnd sg13_lv_nmos w=858u l=2u ng=66
XMOB i_ob output_line gnd gnd sg13_lv_nmos w=1339u l=2u ng=103   ; 3.0 mA at 0.90 V, 0.35 to 1.46 V over the corners

* clock pair's sink
* ports above the lv drain window get a dense cascode on vcnl, so the bottom
* device keeps about 0.45 V and the cascode and an rppd take the rest
XMCK ck_s clock_line gnd gnd sg13_lv_nmos w=754u l=2u ng=58       ; 1.5 mA, port about 1.85 V typ
XMCKC ck_c vcnl ck_s gnd sg13_lv_nmos w=80u l=0.5u ng=8     ; 20 uA/um, Vds about 1.05 V typ
XRCK i_ck ck_c gnd rppd w=4u l=3.06u   ; 233 ohm: 0.35 V
* output sinks
* the port is the output itself, 1.20 V at slow_cold to 2.03 V at fast_hot,
* wider than one lv window, so the cascodes' gate line vcno follows the
* output level and the bottom device's drain with it (Design failures, F12)
XMOFP ofp_s output_line gnd gnd sg13_lv_nmos w=1014u l=2u ng=78    ; 2.2 mA
XMOFPC i_ofp vcno ofp_s gnd sg13_lv_nmos w=100u l=0.5u ng=10   ; each device's Vds 0.47 to 1.22 V over the corners
XMOFN ofn_s output_line gnd gnd sg13_lv_nmos w=1014u l=2u ng=78
XMOFNC i_ofn vcno ofn_s gnd sg13_lv_nmos w=100u l=0.5u ng=10
* output level less 0.15 V
* two diodes give VCC - 2 Vbe, as the outputs are, and the divider takes 0.84
* of it; the top resistor bounds the diodes' current from the solver's first
* guess (Design failures, F14)
XRO1 vcc o1 gnd rppd w=0.5u l=5.39u    ; 2.9 k
XQO1 o1 o1 o2 gnd npn13G2 Nx=1         ; 0.1 mA
XQO2 o2 o2 vcno gnd npn13G2 Nx=1
XRO2 vcno gnd gnd rppd w=0.5u l=27.27u ; 14.1 k
XCO vcno gnd cap_cmim w=26u l=26u      ; 1 pF against the outputs' kicks through Cgd

* clock-line sinks
XMCKT ckt_s clock_line gnd gnd sg13_lv_nmos w=598u l=2u ng=46     ; 1.2 mA
XMCKTC ckt_c vcnl ckt_s gnd sg13_lv_nmos w=60u l=0.5u ng=6 ad=11.4p pd=62.3u as=14.4p ps=82.9u   ; vdsat 0.23 V, three shared drains as drawn
XRCKT i_ckt ckt_c gnd rppd w=4u l=3.28u   ; 230 ohm: the port may swing 1.0 to 2.3 V
XMCKH ckh_s clock_line gnd gnd sg13_lv_nmos w=598u l=2u ng=46
XMCKHC ckh_c vcnl ckh_s gnd sg13_lv_nmos w=60u l=0.5u ng=6 ad=11.4p pd=62.3u as=14.4p ps=82.9u
XRCKH i_ckh ckh_c gnd rppd w=4u l=3.28u

* cascode gate line vcnl
* the two resistors set the bottom devices' 0.45 V by their ratio, so it does
* not move with the rppd corner
XRNLF vcc vcnl gnd rppd w=0.5u l=112.95u   ; 57.5 k: 40 uA
XMNL vcnl vcnl nl_s gnd sg13_lv_nmos w=2u l=0.5u ng=1   ; 20 uA/um, as the cascodes; 0.98 V typ
XRNLB nl_s gnd gnd rppd w=0.5u l=19.42u    ; 10 k

* vcas, VCC - 0.30 V
* it splits the Vcb window between the input pairs at the input peak and
* their cascodes in hold (Design failures, F17)
XRVC vcc vcas gnd rppd w=2u l=6.89u    ; 0.93 k: 25 uA of base current moves vcas 25 mV
XRVCS vcas vc_d gnd rppd w=0.5u l=13.48u   ; 6.99 k: mirror drain 0.5 V at 2.97 V to 1.2 V at 3.63 V
XMVC vc_d reference gnd gnd sg13_lv_nmos w=143u l=2u ng=11      ; 315 uA
XCVC vcas vcc cap_cmim w=45u l=45u     ; 3 pF against base-current steps

* vcas_h, VCC - 0.74 V (Design failures, F18)
XRVH vcc vcas_h gnd rppd w=1u l=7.42u  ; 2.0 k: 10 uA of base current moves vcas_h 20 mV
XRVHS vcas_h vh_d gnd rppd w=0.5u l=8.83u  ; 4.73 k: mirror drain about 0.8 V typ
XMVH vh_d reference gnd gnd sg13_lv_nmos w=169u l=2u ng=13      ; 372 uA
XCVH vcas_h vcc cap_cmim w=45u l=45u

* bleed supply
* the input pair's bleed, 1.2 mA a side, flows only once the main sink's
* drain passes the threshold, about 0.2 V, where the sink carries its whole
* current and each side of the pair more than its bleed; below it the
* mirror is off and only the cascodes hold the pair's collectors (finding Q1)
XRSENSE vcc sense gnd rppd w=0.5u l=110u     ; 57 k: 30 uA, 0.5 % of the main sink
XQSENSE sense sense i_main gnd npn13G2 Nx=1  ; i_main + Vbe
XRLIMIT vcc limit gnd rppd w=0.5u l=177u     ; 91 k: 25 uA
XQLIMIT limit limit foot gnd npn13G2 Nx=1    ; threshold + Vbe
XRFOOT foot gnd gnd rppd w=0.5u l=17.3u      ; 8.8 k: 0.22 V, a fixed share of vcc - Vbe
* steering pair
* its tail sits at the main sink's drain, inside the sinks' drain window;
* the off side's collector on sense keeps it under a Vbe, and sense must
* carry more than the tail or the pair latches off. The doubled off side
* holds the pair off while the threshold, a share of vcc, is small
XQON turn sense tail gnd npn13G2 Nx=1
XQOFF1 sense limit tail gnd npn13G2 Nx=1
XQOFF2 sense limit tail gnd npn13G2 Nx=1
XMTAIL tail reference gnd gnd sg13_lv_nmos w=6.5u l=2u ng=1  ; 12 uA, 22 uA with the line lifted
* cascode of the on side, its base a Vbe under vcc, so that neither device
* sees the whole supply while the mirror is off
XQTURN gate high turn gnd npn13G2 Nx=1
XQHIGH vcc vcc high gnd npn13G2 Nx=1
XRHIGH high gnd gnd rppd w=0.5u l=196u       ; 100 k: 25 uA
* bleed mirror
* one source for both sides, so its noise reaches RL as common mode; the
* gate's pull-up takes the first 4 uA, so a steering pair that is nearly off
* leaves the mirror off, and the line's pull-down keeps an idle mirror from
* lifting the collectors of a pair that is off
XRGATE vcc gate gnd rppd w=0.5u l=295u       ; 150 k
XMMIRROR gate gate vcc vcc sg13_lv_pmos w=2u l=0.5u ng=1    ; 8 uA
XMBLEED bleed gate vcc vcc sg13_lv_pmos w=660u l=0.5u ng=66   ; 2.4 mA, Vsd 0.34 to 0.57 V
XRPULL bleed gnd gnd rppd w=0.5u l=393u      ; 200 k: 14 uA

.ends tha_bias

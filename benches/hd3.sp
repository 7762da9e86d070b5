beiholdstage hd3: hold-mode HD3 at full scale (0.8 Vppd), 476.5625 MHz, 1 GS/s
* Full scale at 61/128 of the clock; 128 held samples after 10 ns of
* settling; tools/fft.py (the post) takes each sample 50 ps before a track
* edge, as the ADC's gate turns off, and prints hd3_dbc and its companions.
.include ../cells/tha_top.spice
.include adc_load.spice
.include conditions.spice
.include clock.spice
* each source's EMF is twice the quoted amplitude: 0.4 V a side gives
* 0.8 Vppd differential at the pins, into the on-chip 100 ohm
.param vcm={vdd-1.25} amp=0.4 fin={61e9/128}
Vsp sp 0 dc {vcm} sin({vcm} {amp} {fin})
Vsn sn 0 dc {vcm} sin({vcm} {-amp} {fin})
.options method=gear reltol=1e-4 rshunt=1e12
* rshunt: 1 Tohm from every node to ground, a few pA, gives nodes that only
* leakage defines (the ADC's Cs while its gate is off) a level at the
* operating point, which some mismatch samples needed (Design failures, F14)
* reltol 1e-4 and a 5 ps largest step: in the sweep of finding R10 (the review table, R10)
* hd3_dbc moved under 0.5 dB against 1e-4 and 1 ps, in 40 % of the time
.control
save v(outp) v(outn) v(clkp) v(clkn) v(xdut.ck_t) v(xdut.ck_h)
tran 5p 140n 0 5p
let vout = v(outp)-v(outn)
let vclk = v(clkp)-v(clkn)
wrdata hd3.dat vout vclk
* R2: the two clock phases apart (ck_t - ck_h, mid-phase, at 20 ns)
let vck = v(xdut.ck_t)-v(xdut.ck_h)
meas tran ck_track_v avg vck from=20.15n to=20.35n
meas tran ck_hold_v avg vck from=20.65n to=20.85n
let ck_swing_v = (ck_track_v - ck_hold_v)/2
echo "ck_track_v = $&ck_track_v"
echo "ck_hold_v = $&ck_hold_v"
echo "ck_swing_v = $&ck_swing_v"
.endc
.end

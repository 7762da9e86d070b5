beiholdstage hd3: hold-mode HD3 at full scale, 476.5625 MHz, 1 GS/s
.include ../cells/tha_top.spice
.include adc_load.spice
.include conditions.spice
.include clock.spice
* each source's emf is twice the amplitude at the pins
.param vcm={vdd-1.25} amp=0.4 fin={61e9/128}
Vsp sp 0 dc {vcm} sin({vcm} {amp} {fin})
Vsn sn 0 dc {vcm} sin({vcm} {-amp} {fin})
* rshunt gives the adc's cs a level at the operating point (Design failures, F14);
* reltol 1e-4 with a 5 ps step moved hd3_dbc under 0.5 dB against 1 ps (finding R10)
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(outp) v(outn) v(clkp) v(clkn) v(xdut.ck_t) v(xdut.ck_h)
tran 5p 140n 0 5p
let vout = v(outp)-v(outn)
let vclk = v(clkp)-v(clkn)
wrdata hd3.dat vout vclk
* clock phases apart, mid-phase at 20 ns (finding R2)
let vck = v(xdut.ck_t)-v(xdut.ck_h)
meas tran ck_track_v avg vck from=20.15n to=20.35n
meas tran ck_hold_v avg vck from=20.65n to=20.85n
let ck_swing_v = (ck_track_v - ck_hold_v)/2
echo "ck_track_v = $&ck_track_v"
echo "ck_hold_v = $&ck_hold_v"
echo "ck_swing_v = $&ck_swing_v"
.endc
.end

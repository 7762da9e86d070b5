beiholdstage power: mean supply power, clocked at 1 GS/s, full scale
.include ../cells/tha_top.spice
.include adc_load.spice
.include conditions.spice
.include clock.spice
.param vcm={vdd-1.25} amp=0.4 fin={61e9/128}
Vsp sp 0 dc {vcm} sin({vcm} {amp} {fin})
Vsn sn 0 dc {vcm} sin({vcm} {-amp} {fin})
* rshunt gives the adc's cs a level at the operating point (Design failures, F14)
.options method=gear reltol=1e-4 rshunt=1e12
.control
save i(v1) v(vcc)
tran 5p 15n 0 5p
* five whole periods after 10 ns; the reference is drawn from vcc
let p = -v(vcc)*i(v1)
meas tran pavg avg p from=10n to=15n
let power_mw = pavg*1000
echo "power_mw = $&power_mw"
.endc
.end

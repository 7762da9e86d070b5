beiholdstage track_bw: track-mode bandwidth, input sources to outp - outn
.include ../cells/tha_top.spice
.include adc_load.spice
.param vcm={vdd-1.25}
V1 vcc 0 {vdd}
Iref vcc iref 100u
Xdut vcc 0 inp inn clkp clkn iref outp outn tha_top
Xadc vcc 0 outp outn g gb adc_load
* adc gate off
Vg g 0 0
Vgb gb 0 {vdd}
* 1 V a side at the sources is 1 V differential into a matched 100 ohm
Vsp sp 0 dc {vcm} ac 1
Vsn sn 0 dc {vcm} ac -1
Rsp sp inp 50
Rsn sn inn 50
* clock static in track
Vcp cp 0 {vdd-0.6}
Vcn cn 0 {vdd-0.9}
Rcp cp clkp 50
Rcn cn clkn 50
.control
save v(outp) v(outn)
ac dec 100 10e6 40e9
let g = vdb(outp,outn)
* the datasheet's curve
wrdata track_bw.dat g
meas ac gain_db find g at=10e6
let gpk = vecmax(g)
let peaking_db = gpk - gain_db
let g3 = gain_db - 3
meas ac bw_hz when g=g3 fall=last
let bw_ghz = bw_hz/1e9
echo "gain_db = $&gain_db"
echo "peaking_db = $&peaking_db"
echo "bw_ghz = $&bw_ghz"
.endc
.end

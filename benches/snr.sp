beiholdstage snr: SNR estimate from track-mode .noise plus kT/C
.include ../cells/tha_top.spice
.include adc_load.spice
.param vcm={vdd-1.25}
V1 vcc 0 {vdd}
Iref vcc iref 100u
Xdut vcc 0 inp inn clkp clkn iref outp outn tha_top
Xadc vcc 0 outp outn g gb adc_load
* adc gate off, clock static in track
Vg g 0 0
Vgb gb 0 {vdd}
Vsp sp 0 dc {vcm} ac 1
Vsn sn 0 dc {vcm} ac -1
Rsp sp inp 50
Rsn sn inn 50
Vcp cp 0 {vdd-0.6}
Vcn cn 0 {vdd-0.9}
Rcp cp clkp 50
Rcn cn clkn 50
* kt/c of one side: 1 kohm into four cap_cmim units like ch, so the corner's
* temperature and capacitance hold
Vk kin 0 dc 0 ac 0
Rk kin kx 1k
XCk1 kx 0 cap_cmim w=11.5u l=11.5u
XCk2 kx 0 cap_cmim w=11.5u l=11.5u
XCk3 kx 0 cap_cmim w=11.5u l=11.5u
XCk4 kx 0 cap_cmim w=11.5u l=11.5u
* default solver: klu breaks .noise
.control
ac lin 1 10e6 10e6
let gh = mag(v(xdut.hp)-v(xdut.hn))
let go = mag(v(outp)-v(outn))
let g_ob = go/gh
let a_h = 0.4*gh
* hold-node noise to 100 GHz, where it no longer grows
noise v(xdut.hp,xdut.hn) vsp dec 20 1e6 100e9
setplot noise2
let vn_h2 = onoise_total^2
noise v(xdut.hp,xdut.hn) vsp dec 20 1e6 50e9
setplot noise4
let vn_h2_50 = onoise_total^2
noise v(kx) vk dec 20 1e3 100e9
setplot noise6
let ktc2 = 2*onoise_total^2
* output noise in the adc's band, taken back to the hold nodes
noise v(outp,outn) vsp dec 20 1e6 500e6
setplot noise8
let vn_o2 = onoise_total^2
let tot = noise2.vn_h2 + noise6.ktc2 + vn_o2/(ac1.g_ob^2)
let snr_db = 10*log10((ac1.a_h^2/2)/tot)
let above50_pct = 100*(noise2.vn_h2 - noise4.vn_h2_50)/noise2.vn_h2
let vn_h_uv = 1e6*sqrt(noise2.vn_h2)
let ktc_uv = 1e6*sqrt(noise6.ktc2)
let vn_o_uv = 1e6*sqrt(vn_o2)
let a_h_v = ac1.a_h
echo "snr_hold_noise_uv = $&vn_h_uv"
echo "snr_ktc_uv = $&ktc_uv"
echo "snr_out_noise_uv = $&vn_o_uv"
echo "snr_above50_pct = $&above50_pct"
echo "snr_signal_vpk = $&a_h_v"
echo "snr_db = $&snr_db"
.endc
.end

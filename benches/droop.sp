beiholdstage droop: change of the held value on the hold capacitors
.include ../cells/tha_top.spice
.include adc_load.spice
.include conditions.spice
.include clock.spice
.param vcm={vdd-1.25}
* +full scale, then -full scale from inside the track phase at 15 ns
Vsp sp 0 pwl(0 {vcm+0.4} 15.05n {vcm+0.4} 15.15n {vcm-0.4})
Vsn sn 0 pwl(0 {vcm-0.4} 15.05n {vcm-0.4} 15.15n {vcm+0.4})
* rshunt gives the adc's cs a level at the operating point (Design failures, F14)
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(xdut.hp) v(xdut.hn) @q.xdut.xob.xq1.qnpn13g2[ib] @q.xdut.xob.xq2.qnpn13g2[ib]
* the record runs past 30 ns, where the last hold window ends
tran 2p 30.2n 0 2p
let vh = v(xdut.hp)-v(xdut.hn)
wrdata droop.dat vh
* output pair base currents (finding R3)
meas tran ibp_a avg @q.xdut.xob.xq1.qnpn13g2[ib] from=10n to=15n
meas tran ibn_a avg @q.xdut.xob.xq2.qnpn13g2[ib] from=10n to=15n
let ibp = ibp_a*1e6
let ibn = ibn_a*1e6
echo "ob_ib_p_ua = $&ibp"
echo "ob_ib_n_ua = $&ibn"
.endc
.end

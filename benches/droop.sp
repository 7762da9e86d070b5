beiholdstage droop: change of the held value on the hold capacitors
* Clocked at 1 GS/s; DC input of +full scale (+0.4 V differential at the
* pins) to 15 ns, then -full scale. tools/droop.py reads hp - hn and takes,
* in each hold phase from 10.5 ns to 15 ns and from 25.5 ns to 30 ns (5 of
* each sign), the largest change from 30 ps after the hold edge to the next
* track edge. The output pair's base currents are printed too (finding R3).
.include ../cells/tha_top.spice
.include adc_load.spice
.include conditions.spice
.include clock.spice
.param vcm={vdd-1.25}
* the step to -full scale falls inside a track phase (15.0 to 15.5 ns)
Vsp sp 0 pwl(0 {vcm+0.4} 15.05n {vcm+0.4} 15.15n {vcm-0.4})
Vsn sn 0 pwl(0 {vcm-0.4} 15.05n {vcm-0.4} 15.15n {vcm+0.4})
.options method=gear reltol=1e-4 rshunt=1e12
* rshunt: 1 Tohm from every node to ground, a few pA, gives nodes that only
* leakage defines (the ADC's Cs while its gate is off) a level at the
* operating point, which some mismatch samples needed (Design failures, F14)
.control
save v(xdut.hp) v(xdut.hn) @q.xdut.xob.xq1.qnpn13g2[ib] @q.xdut.xob.xq2.qnpn13g2[ib]
tran 2p 30.2n 0 2p
let vh = v(xdut.hp)-v(xdut.hn)
wrdata droop.dat vh
meas tran ibp_a avg @q.xdut.xob.xq1.qnpn13g2[ib] from=10n to=15n
meas tran ibn_a avg @q.xdut.xob.xq2.qnpn13g2[ib] from=10n to=15n
let ibp = ibp_a*1e6
let ibn = ibn_a*1e6
echo "ob_ib_p_ua = $&ibp"
echo "ob_ib_n_ua = $&ibn"
.endc
.end

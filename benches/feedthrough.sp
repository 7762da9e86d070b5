beiholdstage feedthrough: static hold against static track at 476.5625 MHz
.include ../cells/tha_top.spice
.include adc_load.spice
.param vcm={vdd-1.25} amp=0.4 fin={61e9/128}
V1 vcc 0 {vdd}
Iref vcc iref 100u
Irefb vcc irefb 100u
Xa vcc 0 inpa inna clkpa clkna iref outpa outna tha_top
Xb vcc 0 inpb innb clkpb clknb irefb outpb outnb tha_top
Xadca vcc 0 outpa outna 0 vcc adc_load
Xadcb vcc 0 outpb outnb 0 vcc adc_load
* copy a stops in hold at 10.53 ns, copy b in track at 10.03 ns; the static
* hold lasts 18 ns, under the 20 ns of the bench conditions; adc gates off
Vsp sp 0 dc {vcm} sin({vcm} {amp} {fin})
Vsn sn 0 dc {vcm} sin({vcm} {-amp} {fin})
Rspa sp inpa 50
Rsna sn inna 50
Rspb sp inpb 50
Rsnb sn innb 50
Vcp cp 0 pulse({vdd-0.6} {vdd-0.9} {0.5n-20.833p} 41.667p 41.667p {0.5n-41.667p} 1n)
Vcn cn 0 pulse({vdd-0.9} {vdd-0.6} {0.5n-20.833p} 41.667p 41.667p {0.5n-41.667p} 1n)
Bcpa cpa 0 v = time < 10.53n ? v(cp) : {vdd-0.9}
Bcna cna 0 v = time < 10.53n ? v(cn) : {vdd-0.6}
Bcpb cpb 0 v = time < 10.03n ? v(cp) : {vdd-0.6}
Bcnb cnb 0 v = time < 10.03n ? v(cn) : {vdd-0.9}
Rcpa cpa clkpa 50
Rcna cna clkna 50
Rcpb cpb clkpb 50
Rcnb cnb clknb 50
.options method=gear reltol=1e-4 rshunt=1e12
* rshunt gives the adc's cs a level at the operating point (Design failures, F14)
.control
save v(outpa) v(outna) v(outpb) v(outnb) v(vcc) v(xa.hp) v(xa.hn) v(xa.i_swp) v(xa.i_swn)
tran 5p 28.4n 0 5p
let va = v(outpa)-v(outna)
let vb = v(outpb)-v(outnb)
wrdata ft.dat va vb
* qf and q_t vce in static hold (finding R5)
* in hold qf carries no current, so its emitter sits at the hold node; the
* core's ports are the only nets that keep their names in the extraction
let vce_qfp = v(vcc)-v(xa.hp)
let vce_qfn = v(vcc)-v(xa.hn)
let vce_qtp = v(xa.hp)-v(xa.i_swp)
let vce_qtn = v(xa.hn)-v(xa.i_swn)
meas tran m1 max vce_qfp from=10.5n to=28.4n
meas tran m2 max vce_qfn from=10.5n to=28.4n
meas tran m3 max vce_qtp from=10.5n to=28.4n
meas tran m4 max vce_qtn from=10.5n to=28.4n
let mqf = (m1 + m2 + abs(m1 - m2))/2
let mqt = (m3 + m4 + abs(m3 - m4))/2
let ft_vce_max_v = (mqf + mqt + abs(mqf - mqt))/2
let vcm_h = (v(xa.hp)+v(xa.hn))/2
meas tran cm0 find vcm_h at=10.6n
meas tran cm1 find vcm_h at=28.3n
let ft_cm_sag_mv = (cm0 - cm1)*1000
echo "ft_vce_max_v = $&ft_vce_max_v"
echo "ft_cm_sag_mv = $&ft_cm_sag_mv"
.endc
.end

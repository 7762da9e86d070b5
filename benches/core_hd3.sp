beiholdstage core_hd3: tha_core alone in track at 0.8 and 0.4 Vppd
* Finding R8 of the design review: the input buffer's HD3 at full scale and
* at half of it. Two copies of tha_core, clock lines static in track, ideal
* bias (the tails' currents and vcas/vcas_h of tha_bias), each hold node
* loaded by the output buffer's input and its wire (30 fF). tools/core_post.py
* samples hp - hn every 1 ns from 10 ns (128 coherent samples, 61 cycles)
* and prints core_hd3_fs_dbc, core_hd3_half_dbc and their difference:
* about 6 dB apart if the residue is cubic, 12 dB if fifth-order.
.include core_bias.spice
.param vcm={vdd-1.25} fin={61e9/128}
V1 vcc 0 {vdd}
Vsp sp 0 dc {vcm} sin({vcm} 0.4 {fin})
Vsn sn 0 dc {vcm} sin({vcm} -0.4 {fin})
Vhp hsp 0 dc {vcm} sin({vcm} 0.2 {fin})
Vhn hsn 0 dc {vcm} sin({vcm} -0.2 {fin})
Rsp sp inpa 50
Rsn sn inna 50
Rhp hsp inpb 50
Rhn hsn innb 50
* each copy's clock lines, cascode biases and tail sinks, ideal, in track
Xba 0 ck_ta ck_ha vcasa vcas_ha i_maina i_compa i_swpa i_swna core_track_bias
Xbb 0 ck_tb ck_hb vcasb vcas_hb i_mainb i_compb i_swpb i_swnb core_track_bias
Xa vcc 0 inpa inna ck_ta ck_ha vcasa vcas_ha i_maina i_compa i_swpa i_swna hpa hna tha_core
Xb vcc 0 inpb innb ck_tb ck_hb vcasb vcas_hb i_mainb i_compb i_swpb i_swnb hpb hnb tha_core
Cpa hpa 0 30f
Cna hna 0 30f
Cpb hpb 0 30f
Cnb hnb 0 30f
.options method=gear reltol=1e-4 rshunt=1e12
* rshunt: 1 Tohm from every node to ground, a few pA, as in the other
* transient decks (Design failures, F14)
.control
save v(hpa) v(hna) v(hpb) v(hnb)
tran 5p 139n 0 5p
let va = v(hpa)-v(hna)
let vb = v(hpb)-v(hnb)
wrdata core.dat va vb
.endc
.end

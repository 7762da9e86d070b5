beiholdstage core_hd3
.include core_bias.spice
.param vcm={vdd-1.25} fin={61e9/128}
V1 vcc 0 {vdd}
* full scale into copy a, half into copy b
Vsp sp 0 dc {vcm} sin({vcm} 0.4 {fin})
Vsn sn 0 dc {vcm} sin({vcm} -0.4 {fin})
Vhp hsp 0 dc {vcm} sin({vcm} 0.2 {fin})
Vhn hsn 0 dc {vcm} sin({vcm} -0.2 {fin})
Rsp sp inpa 50
Rsn sn inna 50
Rhp hsp inpb 50
Rhn hsn innb 50
Xba 0 ck_ta ck_ha vcasa vcas_ha i_maina i_compa i_swpa i_swna bleeda core_track_bias
Xbb 0 ck_tb ck_hb vcasb vcas_hb i_mainb i_compb i_swpb i_swnb bleedb core_track_bias
Xa vcc 0 inpa inna ck_ta ck_ha vcasa vcas_ha i_maina i_compa i_swpa i_swna hpa hna bleeda tha_core
Xb vcc 0 inpb innb ck_tb ck_hb vcasb vcas_hb i_mainb i_compb i_swpb i_swnb hpb hnb bleedb tha_core
* output buffer's input and wire
Cpa hpa 0 30f
Cna hna 0 30f
Cpb hpb 0 30f
Cnb hnb 0 30f
* rshunt gives every node a level, as in the clocked decks
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(hpa) v(hna) v(hpb) v(hnb)
tran 5p 139n 0 5p
let va = v(hpa)-v(hna)
let vb = v(hpb)-v(hnb)
wrdata core.dat va vb
.endc
.end

* static track levels of the clock buffer and bias at typ
.subckt core_track_bias gnd ck_t ck_h vcas vcas_h i_main i_comp i_swp i_swn bleed
Vckt ck_t gnd {vdd-1.485}
Vckh ck_h gnd {vdd-1.77}
Vcas vcas gnd {vdd-0.296}
Vcash vcas_h gnd {vdd-0.743}
Im i_main gnd 6.06m
Ic i_comp gnd 1.044m
Isp i_swp gnd 1.949m
Isn i_swn gnd 1.949m
Vbleed bleed gnd {vdd-0.44}
.ends core_track_bias

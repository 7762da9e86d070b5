* core_bias.spice: ideal stand-ins for what tha_clkbuf and tha_bias give
* tha_core, for runs of the core alone in static track (the core_hd3 bench,
* design/hold_cap.py): the clock lines at the clock buffer's track levels
* (ck_t 0.35 V above ck_h), vcas and vcas_h at tha_bias's levels, and the
* tails' currents as ideal sinks.
.subckt core_track_bias gnd ck_t ck_h vcas vcas_h i_main i_comp i_swp i_swn
Vckt ck_t gnd {vdd-1.60}
Vckh ck_h gnd {vdd-1.95}
Vcas vcas gnd {vdd-0.32}
Vcash vcas_h gnd {vdd-0.88}
Im i_main gnd 6m
Ic i_comp gnd 1.08m
Isp i_swp gnd 1.5m
Isn i_swn gnd 1.5m
.ends core_track_bias

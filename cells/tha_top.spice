.subckt tha_top vcc gnd inp inn clkp clkn iref outp outn
* blocks
* the bias block's pull-downs join the clock lines and the outputs directly
Xcore vcc gnd inp inn ck_t ck_h vcas vcas_h i_main i_comp i_swp i_swn hp hn bleed tha_core
Xclk  vcc gnd clkp clkn ck_t ck_h i_ck tha_clkbuf
Xob   vcc gnd hp hn outp outn i_ob tha_outbuf
Xbias vcc gnd iref vcas vcas_h i_main i_comp i_swp i_swn i_ck ck_t ck_h i_ob outp outn bleed tha_bias
* wire loads between blocks
* about 0.1 fF/um of Metal2 or Metal3; the clock lines lie inside the drawn core
Cw_hp hp gnd 10f                       ; hold nodes to the output buffer, about 100 um
Cw_hn hn gnd 10f
Cw_main i_main gnd 10f                 ; bias lines to the core's tails, about 100 um
Cw_comp i_comp gnd 10f
Cw_swp i_swp gnd 10f
Cw_swn i_swn gnd 10f
Cw_bleed bleed gnd 10f
Cw_outp outp gnd 10f                   ; outputs to the pins, about 100 um
Cw_outn outn gnd 10f
.ends tha_top

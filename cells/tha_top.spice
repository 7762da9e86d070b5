* tha_top: the whole beiholdstage track-and-hold (not a sign-off cell).
* Every bench includes this file; the leaf cells tha_core, tha_clkbuf,
* tha_outbuf and tha_bias come from their own files (the sign-off tool
* supplies them, from the schematic or, once drawn, the extracted layout).
* Nets hp and hn are the hold capacitors' top plates.
* Cw_* are wire-load estimates between the blocks; those inside the drawn
* core leave when the core is extracted.
.subckt tha_top vcc gnd inp inn clkp clkn iref outp outn
Xcore vcc gnd inp inn ck_t ck_h vcas vcas_h i_main i_comp i_swp i_swn hp hn tha_core
Xclk  vcc gnd clkp clkn ck_t ck_h i_ck i_ckt i_ckh tha_clkbuf
Xob   vcc gnd hp hn outp outn i_ob tha_outbuf
Xbias vcc gnd iref vcas vcas_h i_main i_comp i_swp i_swn i_ck i_ckt i_ckh i_ob outp outn tha_bias
* ---- wire loads: about 0.1 fF/um of Metal2/3 over substrate
* clock lines to the two steering pairs, about 150 um each
Cw_ckt ck_t gnd 15f
Cw_ckh ck_h gnd 15f
* hold nodes to the output buffer, about 100 um each
Cw_hp hp gnd 10f
Cw_hn hn gnd 10f
* bias lines to the core's tails, about 100 um each
Cw_main i_main gnd 10f
Cw_comp i_comp gnd 10f
Cw_swp i_swp gnd 10f
Cw_swn i_swn gnd 10f
* outputs to the pins, about 100 um each
Cw_outp outp gnd 10f
Cw_outn outn gnd 10f
.ends tha_top

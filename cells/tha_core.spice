.include tha_inbuf.spice
.include tha_sef.spice
.subckt tha_core vcc gnd inp inn ck_t ck_h vcas vcas_h i_main i_comp i_swp i_swn hp hn bleed
Xin vcc gnd inp inn vcas i_main i_comp rlp rln bleed tha_inbuf
Xsp vcc gnd rlp rln ck_t ck_h vcas_h i_swp hp tha_sef
Xsn vcc gnd rln rlp ck_t ck_h vcas_h i_swn hn tha_sef
.ends tha_core

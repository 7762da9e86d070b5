.subckt adc_load vcc gnd outp outn g gb
* transmission gates
XMnp outp g csp gnd sg13_hv_nmos w=20u l=0.45u ng=4
XMpp outp gb csp vcc sg13_hv_pmos w=40u l=0.5u ng=8
XMnn outn g csn gnd sg13_hv_nmos w=20u l=0.45u ng=4
XMpn outn gb csn vcc sg13_hv_pmos w=40u l=0.5u ng=8
* sampling capacitors
Csp csp gnd 200f
Csn csn gnd 200f
* cs starts at its output's level, as if the adc had been converting; 1 Gohm
* with 200 fF moves it by under 1 uV over one gate-off
Rdcp csp outp 1G
Rdcn csn outn 1G
* charge redistribution joins the two cs while the gate is off
Sj csp csn gb gnd sjoin
.model sjoin sw vt={vdd/2} vh=0.01 ron=100 roff=1e12
.ends adc_load

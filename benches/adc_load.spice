* adc_load: the ADC's sampling front end on each output, as the
* specification's bench conditions give it (not part of the IP).
* A transmission gate (sg13_hv_nmos 20u/0.45u as 4 fingers, sg13_hv_pmos
* 40u/0.5u as 8 fingers, bulk at vcc) from each output onto Cs = 200 fF;
* while the gate is off an ideal 100 ohm switch joins the two Cs.
* g / gb: the gate drive (0/VCC), made by the bench.
.subckt adc_load vcc gnd outp outn g gb
XMnp outp g csp gnd sg13_hv_nmos w=20u l=0.45u ng=4
XMpp outp gb csp vcc sg13_hv_pmos w=40u l=0.5u ng=8
XMnn outn g csn gnd sg13_hv_nmos w=20u l=0.45u ng=4
XMpn outn gb csn vcc sg13_hv_pmos w=40u l=0.5u ng=8
Csp csp gnd 200f
Csn csn gnd 200f
* a DC level for Cs at the operating point, as if the ADC had been
* converting: 1 Gohm to its own input (200 us with Cs) moves Cs by under
* 1 uV over a 0.56 ns gate-off; without it Cs starts wherever leakage or
* rshunt puts it, and the first gate-on kick is a start-up artefact
Rdcp csp outp 1G
Rdcn csn outn 1G
* the charge-redistribution ADC joins the two Cs while the gate is off
Sj csp csn gb gnd sjoin
.model sjoin sw vt={vdd/2} vh=0.01 ron=100 roff=1e12
.ends adc_load

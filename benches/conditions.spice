* conditions.spice: the specification's bench conditions shared by the
* clocked decks (Interface and bench conditions): supply, reference current,
* the device under test, the ADC load with its gate drive, and the 50 ohm
* source resistances. Each deck adds its own input and clock sources
* (sp/sn and cp/cn are their EMFs).
V1 vcc 0 {vdd}
* reference: 100 uA from VCC into pin iref, drawn from the same supply
Iref vcc iref 100u
Xdut vcc 0 inp inn clkp clkn iref outp outn tha_top
Xadc vcc 0 outp outn g gb adc_load
* 2 x 50 ohm input sources, DC-coupled (the on-chip 100 ohm ends them)
Rsp sp inp 50
Rsn sn inn 50
* 2 x 50 ohm clock sources (no on-chip termination: the pins see the EMF)
Rcp cp clkp 50
Rcn cn clkn 50
* ADC gate: on 20 ps after each hold edge (0.5 ns + k ns), off 50 ps before
* each track edge (k ns), 20 ps edges, 0/VCC; the held sample is taken at
* its turn-off, 0.95 ns + k ns
Vg g 0 pulse(0 {vdd} 0.51n 20p 20p 410p 1n)
Vgb gb 0 pulse({vdd} 0 0.51n 20p 20p 410p 1n)

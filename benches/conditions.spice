* supply and reference
V1 vcc 0 {vdd}
Iref vcc iref 100u
* device and adc load
Xdut vcc 0 inp inn clkp clkn iref outp outn tha_top
Xadc vcc 0 outp outn g gb adc_load
* 2 x 50 ohm sources
Rsp sp inp 50
Rsn sn inn 50
Rcp cp clkp 50
Rcn cn clkn 50
* adc gate: on 20 ps after each hold edge, off 50 ps before each track edge
Vg g 0 pulse(0 {vdd} 0.51n 20p 20p 410p 1n)
Vgb gb 0 pulse({vdd} 0 0.51n 20p 20p 410p 1n)

beiholdstage step: memory of the held output after a full-scale step
.include ../cells/tha_top.spice
.include adc_load.spice
.include conditions.spice
.include clock.spice
.param vcm={vdd-1.25}

* full-scale steps in track phases
* the first waits 20 ns: the operating point has no sampler running, whose
* charge moves the followers' heat, and that start settles like a step
Vsp sp 0 pwl(0 {vcm-0.4} 20.05n {vcm-0.4} 20.15n {vcm+0.4} 61.05n {vcm+0.4} 61.15n {vcm-0.4})
Vsn sn 0 pwl(0 {vcm+0.4} 20.05n {vcm+0.4} 20.15n {vcm-0.4} 61.05n {vcm-0.4} 61.15n {vcm+0.4})

* the three terms
* tools/step.py splits the first held sample's error between the input
* buffer (the load nodes), the followers (hp - hn less the load nodes) and the
* output buffer (the output less its gain times hp - hn)

* settled value
* tools/step.py takes the mean of the 36th to 41st held samples after each
* step: an npn13G2 emitter's heat settles with about 11 ns in ngspice, so the
* window still holds about 4 % of the first sample's error
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(outp) v(outn) v(clkp) v(clkn) v(xdut.hp) v(xdut.hn) v(xdut.xcore.rlp) v(xdut.xcore.rln)
tran 5p 102.1n 0 5p
let vout = v(outp)-v(outn)
let vclk = v(clkp)-v(clkn)
let vhold = v(xdut.hp)-v(xdut.hn)
let vload = v(xdut.xcore.rlp)-v(xdut.xcore.rln)
wrdata step.dat vout vclk
wrdata step_split.dat vhold vload
.endc
.end

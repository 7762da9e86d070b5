* clock.spice: the bench clock of the specification: 1 GHz, 50 % duty,
* common mode VCC - 0.75 V, 0.6 Vppd differential, trapezoidal with 25 ps
* 20-80 % edges (41.7 ps 0-100 %). Track (clkp above clkn) first; the
* differential crossings fall at 0.5 ns + k ns (hold) and k ns (track).
Vcp cp 0 pulse({vdd-0.6} {vdd-0.9} {0.5n-20.833p} 41.667p 41.667p {0.5n-41.667p} 1n)
Vcn cn 0 pulse({vdd-0.9} {vdd-0.6} {0.5n-20.833p} 41.667p 41.667p {0.5n-41.667p} 1n)

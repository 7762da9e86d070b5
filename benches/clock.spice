* bench clock, track first: crossings at k ns (track) and 0.5 ns + k ns (hold)
* 25 ps 20-80 % edges are 41.7 ps from 0 to 100 %
Vcp cp 0 pulse({vdd-0.6} {vdd-0.9} {0.5n-20.833p} 41.667p 41.667p {0.5n-41.667p} 1n)
Vcn cn 0 pulse({vdd-0.9} {vdd-0.6} {0.5n-20.833p} 41.667p 41.667p {0.5n-41.667p} 1n)

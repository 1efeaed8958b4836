Vdd vdd 0 {vdd}
* system reference behind 10 kohm
Vrefsys vrefsys 0 {vcm}
Rrefsys vrefsys vref 10k
* on vdd, counted in power
Iref vdd iref 10u
* current output, ideal load
Vz3 iz3 0 {vcm}
* mode pins, awake
Vm2 m2 0 {vdd*floor(mode/4)}
Vm1 m1 0 {vdd*(floor(mode/2) - 2*floor(mode/4))}
Vm0 m0 0 {vdd*(mode - 2*floor(mode/2))}
Vpd pd 0 0
* 50 ohm source at vcm
Vsrc src 0 dc {vcm} ac 1 sin({vcm} {vin_pk} {fin} 0 0 0)
Rsrc src in 50
Xdut vdd 0 in out vref iref m2 m1 m0 pd is1b4 is1b3 is1b2 is1b1 is1b0 is2b3 is2b2 is2b1 is2b0 iz3 penmix
* output load
Cload out 0 2p

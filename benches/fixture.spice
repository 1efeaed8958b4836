* the system round one penmix: mode (0 lp, 1 bp, 2 hp, 3 notch), vin_pk and fin come from the including deck
Vdd vdd 0 {vdd}
* the system's 0.9 V reference behind 10 kohm
Vrefsys vrefsys 0 {vcm}
Rrefsys vrefsys vref 10k
* 10 uA bias reference from the bench, drawn from the same supply so that it counts in the power.
Iref vdd iref 10u
* Current-mode output held at 0.9 V by an ideal load.
Vz3 iz3 0 {vcm}
* Mode pins: static logic levels (the code pins are in benches/codes.spice).
Vm1 m1 0 {vdd*floor(mode/2)}
Vm0 m0 0 {vdd*(mode - 2*floor(mode/2))}
* Signal: 50 ohm source at vcm; AC 1 for the AC and noise runs, a sine of vin_pk at fin for the transient.
Vsrc src 0 dc {vcm} ac 1 sin({vcm} {vin_pk} {fin} 0 0 0)
Rsrc src in 50
Xdut vdd 0 in out vref iref m1 m0 is1b4 is1b3 is1b2 is1b1 is1b0 is2b3 is2b2 is2b1 is2b0 iz3 penmix
* Load: 2 pF at the output buffer.
Cload out 0 2p

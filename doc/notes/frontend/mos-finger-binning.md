# Multi-finger devices pick the wrong model bin

A pump leg written as one device with `nf=8` (w=4.8, l=1) stopped ngspice with "Dsub is negative" and "Vsat is not positive", and `nf=4` gave a current 16 % away from four single fingers. Without the `ngbehavior=hsa` setting, which the sign-off header does not give, ngspice picks the bin from the total width while the model is evaluated per finger. We now draw every device as a single finger and give ad, as, pd and ps the values of the folded layout.

The pump's unit current sources were first drawn as one instance a unit. Each leg is now one
single-finger device with `mult` and `m` set to its unit count (analog/chargepump.spice): ngspice
scales the device by `m`, and `mult` scales the kit's mismatch to the unit count, so the circuit is
the same with 77 MOS devices instead of 200 (note `../ci/ci-time-priority-filler.md`, attempt 4).

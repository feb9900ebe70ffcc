# Replica bias stuck with rmid near the supply

With the damping resistor first tied from rmid to the reference divider, a large replica head
current at the top of the window dragged vref up. The amplifier then found an operating point with
rmid at 1.7 V and vbn at 0.6 V, and the ring ran far too slowly. The damping now goes to its own
pair of resistors, the reference carries a 200 fF MIM capacitor, and a weak NMOS follower (0.5/1,
gate on rmid, source on vbn) lifts vbn whenever rmid sits a threshold above it. It is off in normal
operation.

The follower is no longer in the netlist. Since the converter moved to the folded mirror, vbn is
set by the foot diode and the amplifier drives vbp (`replicabias-converter-headroom.md`). The
damping pair and the 200 fF reference capacitor remain.

# vctrl window assertion fired while the loop pulled in

Once the sequencer closed the loop from the mid tap instead of the trim's outer tap, the ring
model's window assertion fired in the cold start at ratio 10. vctrl fell to 0.28 V for a few tens
of nanoseconds right after the pump was switched on. The phase of fb against refclk is arbitrary at
that moment, so the first PFD pulse can last most of a reference period, and a pulse at code 32
moves vctrl by up to I R = 0.7 V across the 9 kohm resistor before the 6 ns time constant of R and
C2 lets it back. This is what the plan's filter does, while vc1 moves by at most 43 mV in such a
pulse (80 uA for 20 ns on 36.4 pF). The assertion now flags vctrl outside ring_v0 - 0.1 V to
ring_v2 + 0.1 V only once it has stayed out for two reference periods, and flags vctrl beyond 0 V
or vdd at once.

The loss-of-lock case then showed a second fault of the model. With the reference out of the
ring's reach, the ideal pump kept charging and vctrl climbed to 2.15 V. The filter now stops the
pump current where vctrl would cross a rail, found by checking again at the earliest time vctrl
could get there, and the case holds vctrl at 1.8 V.

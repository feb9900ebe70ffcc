# Model's tuning curve 0.7 % fast between the taps at slow

Superseded by `loop-model-curve-from-deck.md` and, with it, by `model-agreement-superposition.md`, which gives the model its curve near lock from the
transistor run.

The model starts 0.7 % fast at slow (loop-model-step-same-vctrl.md). To find out whether the whole
deck's loads or the model's curve cause it, the ring alone was run at slow in band 0 at the
transistor run's starting vctrl of 0.669 V, with the model bench's tuning loads (60 fF a phase,
supply through 1 ohm).

| run | frequency (MHz) |
|---|---|
| ring alone, tolerance of the model bench's tuning runs (reltol 5e-3) | 499.9 |
| ring alone, reltol 1e-3 | 500.2 |
| ring alone, reltol 1e-3, with the live selector's select-clock cells on vbp and vbn | 499.9 |
| whole deck, transistor run at its start | 500.2 |
| model: quadratic through the band's taps at 0.513, 0.855 and 1.197 V | 503.7 |

The ring alone and the whole deck agree within 0.06 %, so the loads of the whole deck are not the
cause. The quadratic through the three taps is. Band 0 at slow bends more between 0.3 and 0.5 VDD
than a parabola does, and 14 mV of vctrl separates the two 500 MHz points. The repair belongs to
the model's tuning curve (more points a band near where the loop locks, or a curve that the ring
follows closely), or to a ring whose tuning is straighter over the window. Neither is part of the
front end, so the row stays on the pending list with its best figure.

# The model's slope near lock comes from a 3 mV secant at tt

Superseded by `model-agreement-superposition.md`. The deck's in-run secant described here is no longer used by the model.

The loop bench runs the model's step from the transistor run's start, with the band's curve near
lock passing through the deck's starting frequency with the slope of the deck's two frequency
readings (note `loop-model-curve-from-deck.md`). The second reading sits one Kvco step from the
first, where the model's curve puts the target, so the span between them is whatever the
ring-only vctrl missed by: 3 mV at tt, 18 mV at slow and 5 mV at fast.

## What two CI runs showed

The CI runs of commits 1c9dc66 and f7a742c simulate the same circuit; the second has the charge
pump's unit devices as one device a leg with `m`, which the model bench reads the same to five
digits or better. In the loop bench at tt the first reading agreed to all six printed digits
(499.208 MHz) and the second moved by 0.032 MHz (500.127 against 500.159 MHz), 0.006 %. Over 3 mV
that is a slope of 305.4 against 316.3 MHz/V, 3.5 % apart, and the model with the steeper slope
recovers faster after the step:

| loop bench at tt | commit 1c9dc66 | commit f7a742c |
|---|---|---|
| deck's slope (MHz/V) | 305.4 | 316.3 |
| transistor run's error at cycles 5 to 8 (ps) | -143.9, -106.4, -69.2, -42.1 | -150.4, -97.6, -71.7, -34.7 |
| model's error at cycles 5 to 8 (ps) | -138.4, -81.3, -44.7, -21.8 | -127.1, -69.4, -33.5, -11.8 |
| `model_error_pct` | 12.5 | 19.1 |
| static phase error (ps) | 1.2 | 0.8 |
| spur (dBc) | -42.8 | -45.3 |

At slow, where the secant spans 18 mV, the slope moved by 1.7 % (285.6 against 280.7 MHz/V) and
`model_error_pct` by 1.5 points (40.4 against 41.9 %). At fast, static phase error read 18.7 and
11.6 ps and the spur -44.7 and -50.3 dBc. So a few ps of static phase error, a few dB of spur and
several points of model error are within what the transistor run repeats to, and the tt figure of
`model_agreement`, 19.1 % against 20 %, holds by less than that.

## Next

Read the deck's slope over a span that does not depend on the ring-only miss, for example the two
readings 15 mV or more apart around the expected lock point with the secant to the target after
them, and rerun the loop bench at every corner against both commits' figures. Not done in this
pass.

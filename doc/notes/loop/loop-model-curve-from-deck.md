# Model's curve near lock taken from the whole deck

Superseded by `model-agreement-superposition.md`. The loop bench no longer reads anything for the model from the loop deck; the model's curve near lock comes from a ring run with the loop's loads.

The model started at the transistor run's vctrl ran 0.7 % fast at slow, because its band curve is
the quadratic through the three taps (loop-model-ring-curve-slow.md). The loop bench now gives the
model one more curve for the band in use, three points around the starting vctrl read from the
transistor run itself. The model reads them as `ring_local_band`, `ring_local_v0..2` and
`ring_local_f0..2` and uses the quadratic through them for that band. The bench also takes band and
pump code from the model's own cold start at ratio 10, as the logic chose them.

Three ways of making those points were tried at slow (band 0, code 32, `signoff sim ... loop
--corner slow`, about 16 CPU minutes a run):

| local curve | model against deck at start (%) | model_error_pct |
|---|---|---|
| none, the taps' quadratic (earlier run) | +0.70 | 155.6 |
| ring alone (the model bench's tuning deck) at the ring-only vctrl and 40 mV either side | +0.39 | 78.9 |
| line through the deck's two frequency readings, bent like the taps' quadratic | -0.02 | 47.5 |
| as above, moved to pass through the deck's measured starting frequency | 0 | 43.8 |

The ring-alone deck loads each phase with 60 fF in place of the live selectors and runs 0.5 % faster
than the whole deck at slow. It also gives a slope of 261 MHz/V against 284 MHz/V on the whole
deck. The bench keeps the last version, since the model then starts in the state that the
transistor run starts in.

What remains is the loop's response. With the anchored curve run by hand on the saved parameter
file and starting state of the first slow run, the model recovers by 65, 56, 39 and 25 ps in the four
cycles after the step, and that transistor run by 52, 43, 30 and 14 ps. The transistor run also
drifts by 5 to 15 ps a cycle before the step. Moving the model's pole down to 15 MHz, or its pump
unit down by 20 or 40 %, did not give the transistor run's shape in the same hand runs, so the
difference is not one fitted parameter. The
row stays on the pending list with these figures. The next thing to find is the slow creep of the
transistor run's frequency in its first cycles, which the model has no term for.

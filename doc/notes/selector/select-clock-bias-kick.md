# Select clocks kicked the ring's bias

The select clocks are made by three replica stages (`selectclock` in `analog/coarsemux.spice`),
and their head and foot gates sat on the ring's own `vbp` and `vbn`. Each stage's tail nodes
swing when it switches, and through the gate overlap of the 64/0.3 head and the 32/0.3 foot they
kick both bias lines. The coarse clock's stages switch one interval after the phase that the clock
pick takes, so the kick moves around the ring with the coarse code. The ring stages that switch at
that moment are slowed or sped, and the ring's phases are no longer evenly spaced in a pattern that
turns with the code.

## How it showed

On the alike-ends string, the selector walks read boundary steps that spread over about 4 ps
within one tap and differed between the up and the down walk. On the up walk at 500 MHz and slow
(`signoff sim signoff/pll.toml selector --corner slow --samples 0`, interpolator and fine mux
extracted), the period of `ph0` jumped by +2 to +10.5 ps at a coarse change and came back by 2 to
4 ps in the next cycle, so the ring's phase moved at each coarse step. Over one held interval the
sixteen phases stood up to 8 ps early or late against even spacing, and the pattern turned with the
selected interval.

The same walk with the select clocks on an ideal copy of the bias (two voltage sources at the
ring's levels, outside CI) read the phases within 0.3 ps of their mean pattern at every interval,
except phase k-1, which the clock pick loads and which stood 2.2 ps late. The kicks came from the
bias lines and not from the mux loads.

## Fix

The select clocks' stages now take a filtered copy of the bias: 20 kohm of `res_high_po`
(0.35/21) from each ring line, and about 0.85 pF of MOS gate (20/5) on each copy with the stages'
own gates. The pole is about 30 ns, fifteen periods, so the kicks stay on the copy, which follows
`vctrl` far faster than the loop settles. The benches start the copy at the ring's levels (the
selector and window decks from the tuning run's state, the loop decks from the ring-only run),
since from 0 V it would still be settling through the walks. A window run at 600 MHz and slow
whose copy started at 0 V read boundary steps that drifted from 2.9 steps to -0.4 steps over the
walk.

## Result

Runs of the selector and window benches on the alike-ends string W6, interpolator and fine mux
extracted, `signoff sim signoff/pll.toml BENCH --corner C --samples 0`, before and after the bias
copy at the 20 ps step limit that the walks then had. The selector figures at 20 ps carry up to
2.5 ps of integration error (note `selector-walk-time-step.md`), so the last column repeats the
runs with the bias copy at 10 ps.

| bench, corner | before, 20 ps | bias copy, 20 ps | bias copy, 10 ps |
|---|---|---|---|
| selector tt, steps (ps) | 8.49 to 24.96 | 11.59 to 22.99 | 13.38 to 23.75 |
| selector slow, steps (ps) | 9.13 to 22.18 | 8.89 to 22.29 | 9.23 to 21.65 |
| selector fast, steps (ps) | 7.19 to 24.54 | 9.56 to 24.43 | 12.01 to 23.21 |
| window 600 MHz slow, boundary steps (steps) | 0.51 to 1.46 | 0.67 to 1.38 | 0.67 to 1.42 |
| window 600 MHz slow, pulse change (steps) | | 0.41 | 0.39 |
| window 400 MHz fast, boundary steps (steps) | 1.20 to 1.48 | 1.14 to 1.38 | 1.30 to 1.43 |

With the bias copy the up walk's boundary steps at 600 MHz and slow read 8.9 to 11.2 ps and the
down walk's 12.9 to 15.4 ps, with the coarse mux's group changes at about 9 ps and the wrap at 17.9
ps, against a spread of about 0.95 steps before. The string was then centred on these walks
(note `../layout/interpolator-alike-ends.md`).

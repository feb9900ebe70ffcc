# Planted layout fault: R6 drawn folded

The planted layout fault `tests/faults/r6_folded.patch` (fault `r6_folded` of `signoff/interp.toml`,
`fails = "spec:drawn_fine_steps"`) draws every unit of R6 folded: two strips of half its length in
series, side by side in R6's own slot. The two top heads are joined on local interconnect under the
top bar (tap 5), which they do not contact. The first strip meets the bottom bar (tap 6) as before,
and the second strip's bottom head rises on metal2 to the top bar from an island cut out of the
bottom bar. The bar keeps its lowest 0.3 um under the island, so it stays in one piece. A designer
folds a strip like this to shorten a slot, and it looks harmless because the body length is
unchanged. What is forgotten is the heads: the kit's model gives every strip about 255 ohm of head
resistance at typical (`rcon`), whatever its length, so a unit of about 520 ohm gains about half
again.

The patch changes only the strip placement and ends in `layout/interpolator.tcl`, not the `set
lengths` and `set units` lines, so a refit of the string leaves it applicable. It was ported once,
when the top bars began to follow each strip's head. It stops `make layout` with an error if R6
has more than two units, since the folded strips would not fit the slot's five places.

## Why LVS passes

Netgen merges series strips by length before it compares sizes. With R6's units at 1.59 um the
halves are drawn at 0.80 um and merge to 1.60 um (0.6 %). On the string of commit 443bf35, with
units of 1.045 um, the halves were drawn and extracted at 0.52 um and merged to 1.04 um (0.5 %), so `signoff
extract signoff/interp.toml interpolator` reports a match, and `signoff run signoff/interp.toml
--only drc` passes. The halves are rounded to 0.01 um because the extraction reports lengths on that
grid: halves on the 5 nm grid (0.525 um) were extracted at 0.53 um, and the merged 1.06 um failed
LVS by 1.4 %.

## Which resistor

A strip can be folded only if its halves keep the generator's 0.5 um minimum, so 1.0 um or more, and
a resistor's folded units must fit the five places of its slot, so two units at most. That leaves
R6, R7 and R8. Each step moves with the log of its own resistor by about its own length. The first
Jacobian of `analog/interpolator_gen.py --fit --extracted` on the cells of 443bf35, with the drawn
bench's corner headers, gives 10.2, 5.1 and 20.2 ps per unit of ln R at slow and 500 MHz for R6, R7
and R1, against steps of 10.5, 3.5 and 19.8 ps. So a fold moves its step by about the step times
ln(1 + 255 ohm / unit). The shortest foldable unit moves its step most. Each fold was drawn,
extracted with an LVS match, and run on the drawn bench at slow:

| fold, every unit | resistor at typical (ohm) | largest step move at slow (ps) |
|---|---|---|
| R6, 2 units of 1.045 um | 260 to about 387 | step 6, +4.65 |
| R7, 1 unit of 1.37 um | 594 to about 849 | step 7, +1.99 |
| R8, 2 units of 1.915 um | 360 to about 488 | step 8, -2.82 |

## Figures

`signoff run signoff/interp.toml` on the circuit of commit 7bc26d7 (the string W7, R6 at two units
of 1.59 um), extracted cells: SIGNOFF PASS, the fault caught. The fault's figures are those of its
planted copy, which signoff builds with `make layout` and runs at every corner.

| corner | without the fault: error, steps 1 to 8 (ps) | with the fault: error, steps 1 to 8 (ps) |
|---|---|---|
| tt | 6.30: 16.15 15.32 14.80 14.33 14.15 13.75 14.57 21.92 | 4.59: 15.97 15.12 14.63 14.18 14.05 19.10 11.74 20.21 |
| slow | 7.01: 18.85 17.44 16.41 15.55 14.91 13.52 8.61 19.71 | 9.82: 18.69 17.30 16.31 15.46 14.86 18.69 5.81 17.89 |
| fast | 5.24: 13.63 13.43 13.69 13.83 14.40 14.98 20.17 20.87 | 5.14: 13.41 13.19 13.41 13.56 14.21 20.76 17.13 19.33 |

The fold lengthens step 6 by 5.2 to 5.8 ps and shortens step 7 by 2.8 to 3.0 ps. At slow, where
step 7 is shortest, it falls to 5.81 ps and the row catches the fault (9.82 ps against 7.8 ps). At
tt and fast the fold brings the boundary step nearer its ideal, and the row still holds. The same
check read 8.97 ps at slow on the string W6 (commit c96ab44) and 9.38 ps on W1 (commit 873d77c).

Before the string was refitted (commit 443bf35, C2 just made equal to C1) the row missed at every
corner without the fault, and signoff reported that the fault could catch nothing.

## Slips tried before

Three slips were tried on a copy of commit 3be0e09, each built with `make layout` and judged by
`signoff run signoff/interp.toml`:

| slip | LVS | drawn_fine_steps (tt, slow, fast) |
|---|---|---|
| R8 drawn at l = 1.195 instead of 1.915 (transposed digits) | fails: W 2.82 L 1.2 against L 1.915 | met |
| tap 3's wire taken along the row and back three times on metal3 (+14 fF on tap 3) | passes | met: 2.60, 5.24, 1.78 ps |
| fine mux's fsel labels numbered from the driver end | fails: devices wired differently | fails (code 3 has no edge) |

LVS compares merged resistor, MIM and MOS sizes and the wiring between the slices, so wrong lengths,
unit counts, labels and plate swaps are LVS errors. On that string the middle taps were stiff
against wiring. Folded strips were first tried there on the fit deck at tt, with the extracted
netlist edited: R7 folded gave a worst step error of 5.14 ps, and R7 and R8 folded 5.88 ps, against
2.05 ps unfolded.

On the string of 443bf35 the taps next to the lagging end are no longer stiff. We added 20 fF to one
node inside the interpolator in the slow deck of the drawn bench (run by ngspice alone, runs not
kept):

| node | step moved most (ps) |
|---|---|
| tap 7 | step 8, -9.3 |
| tap 6 | step 7, -7.1 |
| tap 0 | step 8, +5.2 |
| end | step 8, -4.1 |

A wiring slip that puts about 20 fF on tap 6 or tap 7 would therefore move a step by more than a
fold does. None was drawn, because we found no such slip that a designer would plausibly make.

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
lengths` and `set units` lines, so it still applies after the string is refitted. It stops `make
layout` with an error if R6 has more than two units, since the folded strips would not fit the
slot's five places.

## Why LVS passes

Netgen merges series strips by length before it compares sizes. The halves are drawn at 0.52 um,
extracted at 0.52 um, and merge to 1.04 um against 1.045 um in the schematic (0.5 %), so `signoff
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

`signoff sim signoff/interp.toml drawn --corner C --samples 0 --out DIR` on the extracted cells of
commit 443bf35, and on a copy of it with the patch applied by `patch -p1` and `make layout` (runs
under /work/runs/fault-base and /work/runs/fault-r6, not kept):

| corner | without the fault: error, steps 1 to 8 (ps) | with the fault: error, steps 1 to 8 (ps) |
|---|---|---|
| tt | 18.22: 17.98 15.11 14.54 13.78 12.69 10.86 6.21 33.84 | 15.94: 17.54 14.77 14.26 13.59 12.58 15.99 4.72 31.57 |
| slow | 18.10: 20.11 16.31 15.27 14.20 12.64 10.02 2.72 33.73 | 15.80: 19.78 16.08 15.07 14.05 12.61 14.67 1.32 31.43 |
| fast | 14.80: 15.77 14.29 14.69 14.45 13.72 12.34 9.31 30.43 | 12.76: 15.24 13.76 14.19 14.10 13.63 18.10 7.58 28.39 |

The fold lengthens step 6 by 5.13, 4.65 and 5.76 ps at tt, slow and fast, and shortens step 7 by
about 1.5 ps and the boundary step by about 2.2 ps.

Without the fault the row misses at every corner, because the string has not been refitted since C2
was made equal to C1. `signoff run signoff/interp.toml -j 2` of commit c3d0017 therefore reports for
the fault "spec:drawn_fine_steps fails without the fault too, so it can catch nothing", after its
planted copy read 12.76 to 15.94 ps over the three corners, as above. The catch cannot be judged
until the refitted string meets the row. On a refitted string step 6 is near 15.6 ps, so the fold
should move it by about 6 ps (15.6 ps times ln 1.49). That alone is under 7.8 ps, so the row catches
the fault only where the refitted string leaves step 6 about 1.6 ps long already. Fast is the
likeliest corner, since its late steps run longer than at tt (step 6 at 12.34 against 10.86 ps
above) and the fold moves step 6 most there. At slow the late steps run short, and the fold brings
step 6 nearer its ideal. The fault check must be rerun once the refit is in.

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

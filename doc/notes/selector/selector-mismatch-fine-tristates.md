# Mismatch steps come from the fine-mux tri-states (step_min_mismatch, attempts 1 and 2)

Samples 4 and 2 of the tt mismatch run miss `step_min_mismatch` (3.25 and 6.28 ps in the CI runs
of commits d2070c0 and f7a742c). The second review (case R17) put the fine-mux receivers' threshold
sigma forward as the cause. This note finds the part of the fine path that carries the error, and
records two resizings tried on the two samples.

## How the runs were made

Scratch runs, not committed, on the selector bench's decks and run folders of the CI run of commit
d2070c0 (tt, samples 2 and 4 with their seeds). Each walk's output edges were split, by least
squares over the 16 intervals and 8 taps, into a part shared by every interval of a tap (the tap's
own path), a part shared by every tap of an interval (the coarse path) and the rest.

A first set of these runs was started without the start-up file that signoff gives its runs, so
ngspice ran without its `hsa` compatibility mode, and the kit's mismatch draws came out different
from the CI samples'. Those runs are not used here; the first of them also left the receivers at
their drawn size, since the selector's schematic cells sit inline in the run folder's netlist and
the edited file was never read. Every run below has the start-up file, and a rerun of an unchanged
deck reproduced the CI sample's edges exactly.

## Which devices carry it

Each run took the mismatch out of one group of devices only, through a copy of the kit's nfet and
pfet with the mismatch term multiplied by zero; the draws stay paired device for device.

| run | tap part, sd (ps) | interval part, sd (ps) | rest, sd (ps) | steps (ps) |
|---|---|---|---|---|
| sample 4 as in CI | 3.07 | 3.03 | 1.86 | 3.25 to 22.18 |
| sample 4, fine-mux tri-states without mismatch | 1.40 | 3.02 | 1.84 | 8.41 to 20.38 |
| sample 4, coarse-mux phase tri-states without mismatch | 3.02 | 3.04 | 1.71 | 3.79 to 21.89 |
| sample 4, pre-buffers without mismatch | 2.66 | 2.96 | 1.84 | 5.18 to 22.14 |
| sample 2 as in CI | 2.69 | 4.54 | 1.44 | 6.28 to 21.38 |
| sample 2, fine-mux tri-states without mismatch | 1.00 | 4.65 | 1.42 | 12.02 to 21.64 |
| sample 2, coarse-mux phase tri-states without mismatch | 2.75 | 4.68 | 1.57 | 6.39 to 22.58 |
| sample 2, pre-buffers without mismatch | 2.69 | 4.46 | 1.43 | 6.16 to 22.22 |

The fine-mux tri-states (p 3/0.15, n 1.5/0.15, one path a tap shared by all sixteen intervals) carry
most of the tap part; without their mismatch both samples' smallest steps clear 7.8 ps. The
interval part, 3 to 4.7 ps, is carried by none of the three groups and stays open.

## Attempt 1: tri-states at four times their area, W and L doubled

Full selector bench runs (tuning and one walk up, `--sample`) on a project copy whose fine-mux
tri-states are p 6/0.3 and n 3/0.3, string as fitted:

| run | tap part, sd (ps) | steps (ps) |
|---|---|---|
| nominal tt | 1.31 | 12.78 to 20.14 |
| sample 4 | 3.65 | 3.33 to 24.89 |
| sample 2 | 4.19 | 4.08 to 23.24 |

The tap pattern kept its signs and grew. Halving the devices' threshold sigma did not pay for the
slower, longer devices: a tri-state's delay error is its threshold error over the slope of its
input, which the receiver drives, and four times the gate load slows that slope as much as the
larger area lowers the sigma. The string was not refitted for the load (nominal tap part 1.31 ps
against 0.41). Not kept.

## Attempt 2: receivers at four times their area, W and L doubled

The same runs with the receivers at p 12/0.5 and n 6/0.5 and the tri-states as drawn, string as
fitted: sample 4 read 112 monotonic codes and steps from -14.79 to 38.08 ps, sample 2 102 codes and
-8.73 to 39.32 ps. Without a refit the taps' extra load breaks the string's spacing, so this says
nothing about the receivers' share of the mismatch. Not kept.

## Next

The fine path needs a sharp edge into each tri-state: for example a stronger receiver or a small
buffer between receiver and tri-state at minimum length, with the tri-states wide rather than long,
then a refit of the string to the new tap load and the eight samples again. The interval part needs
its own source found (the ring's phase spacing and the coarse mux's other paths are left).

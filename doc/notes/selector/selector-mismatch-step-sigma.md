# Mismatch samples spread the steps by about 3 ps

Superseded by `selector-mismatch-fine-tristates.md`. The figures below come from the walks of
commit 2be99ea, before the interpolator refits of attempts 4 and 5.

The eight tt samples of the selector bench now run, each on the whole live selector with one walk
up through every code (the kit's mismatch models, seeds 1 to 8 as signoff passes them). Against
the nominal tt walk the steps of samples 1 to 4 move with sigmas of 2.7, 3.2, 2.8 and 5.4 ps,
against the 1.8 ps that the steps' 7.8 to 23.4 ps window needs. Samples 2 and 3 read 23.9 and
23.6 ps steps, over the 23.4 ps bound, and samples 6 and 7 read 7.5 and 5.9 ps steps. Sample 4 has
tap 1 about 11 ps early in every interval (steps of 2 to 6 ps into code 8k+1 and 26 to 31 ps out
of it), so one tap's own path (its receiver and its fine-mux tri-state, shared by all sixteen
intervals) carries most of that sample's error.

The spread is larger than the tap receivers' threshold sigma alone would give at the string's
5.1 V/ns tap slope (about 1.4 ps each, 2 ps for an adjacent step), so the string resistors, the
coarse mux paths and the ring's own phase spacing add to it. The repairs still open are larger
receivers (about four times the area, with the string refitted to their load) and a steeper tap
slope, each followed by the eight samples again. Neither was tried in this pass, so the mismatch
rows stay on the pending list with their figures.

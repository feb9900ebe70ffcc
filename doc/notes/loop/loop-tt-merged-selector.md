# Loop bench at tt stops on the merged selector

In the CI run of commit bb36b0f the loop bench at tt stopped with "feedback edges must be a non-empty
1-D list of times" after its settling run, so every loop row at tt gave no value. Slow and fast ran
to the end on the same commit (model_error_pct 7.90 and 6.51 %, power 15.47 and 19.90 mW). Before
the sharpened fine mux and the new select clocks were merged, the bench met every row at tt
(commit 8365b7a).

What was read from that run's folder: the settling run's fb and refclk swing rail to rail over its
1.5 us, and both transistor runs (with and without the step) reach 288 ns with fb, refclk and
clk_out toggling. So the divider runs, and the empty list comes from a window that the bench cuts
out of one of those waveforms. Which window, and why only at tt, was not found. A likely place is a
window placed from the expected feedback timing, which the replica path's longer fine mux (about
75 ps more through the sharpeners) moves.

The fix is not made yet. The loop rows at tt stand in `signoff/pending` with this cause.

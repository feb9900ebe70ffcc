# Trim rule puts the present ring outside the code range

The loop bench chooses its band and pump code the way calibration does, and its first version
clamped the code into 16 to 63 without a word. It now applies the logic's rule exactly: two
256-cycle counts of feedback edges, at the mid tap and at the outer tap on the target's side, and
code = round(1418 / dcount). A code outside 16 to 63 is a trim error, which stops calibration with
the loop open.

With the present ring the rule gives code 12 at tt (band 2, 671 MHz/V between the mid and upper
taps, dcount 123). The bench prints `trim_error = 1` and the rule's code, still runs both loop runs
at code 16, as the pump override register would set it, so that the other loop figures are read,
and prints `locked = 0`, since the IP would not close its loop by itself. The ring now being
redesigned for about 250 MHz/V puts the code near 31 (dcount 46) with the same pump unit. Until it
lands, the two lock rows stand on the pending list.

With the ring on its replica bias the bench reads band 2 at tt between 484.5 MHz (mid tap) and
579.3 MHz (upper tap), 263 MHz/V, so dcount is 48 and the rule gives code 30. Calibration then
closes the loop by itself and `locked` comes from the rule with no override. The bench now takes its
band and tap frequencies from the model bench's tuning runs at the same corner, so the loop bench
and the model read one table.

Band and pump code now come from the logic itself, as it chose them in the model's cold start at
ratio 10, and the tuning table's rule stands only where that cold start did not lock
(`loop-model-curve-from-deck.md`).

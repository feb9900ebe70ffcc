# Transistor run read a pump gain and balance that the circuit does not have

The first transistor run of the whole loop read an effective pump gain of 56.5 uA at code 16 and a
balance offset of -60 ps at the PFD inputs at tt, where the front-end bench found 40.5 uA of pump
current and a balance of a few ps. Neither figure came from the loop. The run started from `uic`
with the pump's bias lines set and every other node of the front end at 0 V, so the PFD's upb
output held the up switches on for the first tens of ps. That charged the floating source nodes of
the up legs towards the supply, and once the PFD settled they drained into vctrl through the
cascodes in weak inversion. A current like that falls as 1/t. Zero-volt probes on a copy of the
deck read 182 nA from the idle pump into vctrl at 30 to 45 ns, and a small deck of the PFD, pump
and filter alone gave 150 nA at 40 ns and 50 nA at 95 ns. Over a 20 ns cycle that is 1 to 4 fC, or
25 to 100 ps of error at code 16. The same small deck started from the PFD's operating point leaked
0.2 nA.

Because the tail fell over the run while the phase error also moved, the charge regression took
part of it for gain and the rest for a charge at zero error. The regression also used the typical
C1 and C2 at every corner.

The loop bench now starts refbuf, the PFD, the pump and the preset at their idle operating point
(one DC run of the front end with the pump off and the reference low), starts vctrl and C1 at the
starting vctrl, and reads the filter's charge with C1 and C2 as the same DC run measures them at the
corner. The transistor run at tt then reads 39.8 uA at code 16 (2.49 uA a unit) with a balance of
+2 ps, and the front-end bench's chain run, which now reads the charge into a held vctrl at each
of four offsets, gives 41.4 uA and +0.7 ps. The circuit needed no change for this. On silicon the
source nodes settle during the 20 us of calibration.

With a unit near 2.5 uA, the trim rule code = round(1418 / dcount) lands at 31 for a ring of
250 MHz/V at 500 MHz (dcount 46), inside 20 to 52, so the unit stays as it is. The ring of that time
(671 MHz/V, dcount 123) gave code 12 and trim_error. The retuned ring gives codes 24 to 43
(`../ring/ring-tuning.md`).

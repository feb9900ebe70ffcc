# Band overlap read across two bands

The ring bench read each overlap as the high tap of band b+1 minus the low tap of band b, over that
low tap, which holds only when band b+1 is the slower one. With the codes in the other order the
same formula spans two whole bands. On the four-band table of the tests (560 to 810, 480 to 690,
420 to 605 and 365 to 530 MHz) it reads 64.3 % with band 0 the slowest, where the smallest real
overlap is 23.2 %, so the row would pass whatever the overlap.

The range and the overlap are now functions in `benches/ringmeasure.py`. They check that every
band from 0 to 7 is there with three finite frequencies rising from the low tap to the high tap,
order the bands by their mid frequency, and fail unless the codes run in order one way or the
other, since the band search relies on that. Each overlap is taken between bands adjacent in
frequency as the slower band's high tap minus the faster band's low tap, over the faster band's
low tap, so a gap reads negative. The range runs from the lowest low tap (fmin) to the highest
high tap (fmax).
The temperature hold's choice of a neighbour band uses the same frequency order. The tests cover
both code orders, a known table, a factor of 2, the worst pair at either end, a gap, and a missing
band or garbled window, each of which must fail.

## Run

`signoff sim signoff/pll.toml ring --corner tt` at commit d675220, on the schematic: fmin
222.56 MHz, fmax 797.86 MHz, smallest overlap 21.77 %, temperature hold 12.53 %, both latched starts
oscillate. These equal the CI run of commit f7a742c. The bench reported 217 CPU seconds over 8
ngspice runs, the longest 47.6 s; it was pinned to one core, so its two workers shared it and the
wall time was also 218 s.

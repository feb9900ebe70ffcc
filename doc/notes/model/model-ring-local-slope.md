# Loop bandwidth above 4 MHz where the first ring locks

Where the cold start locked with the first ring, the loop came out too fast and short of margin:

| corner | ratio | code | Kvco counted by the trim (MHz/V) | Kvco at lock (MHz/V) | fc (MHz) | margin (deg) |
|---|---|---|---|---|---|---|
| tt | 8 | 19 | 421 | 668 | 5.40 | 49.2 |
| tt | 12 | 22 | 559 | 842 | 5.26 | 49.9 |
| slow | 8 | 21 | 395 | 553 | 4.55 | 51.1 |
| slow | 12 | 27 | 341 | 319 | 2.32 | 63.3 |
| fast | 12 | 21 | 555 | 896 | 5.95 | 48.8 |

The counted column is the slope of the quadratic through the three taps at the lock point, which is
close to what the trim counts over the half window. The ring of the first loop tunes in an S: in band
2 at tt it gives 175 MHz/V near 0.3 VDD, 960 MHz/V in the middle of the window and 160 MHz/V near
0.7 VDD. The loop mostly locks in the steep middle, where the local slope is 1.4 to 1.6 times the
counted one, so the trimmed code sets a loop gain that much above the 2.7 MHz aim.

The model itself had the same blind spot: its ring is the quadratic through the three taps, whose
slope at the lock point was up to 38 % below the ring's. The model bench therefore no longer takes
Kvco from the quadratic. It runs the ring on transistors 40 mV either side of the model's lock point
and reads the slope where the ring meets N x 50 MHz, and prints both slopes per ratio. The counts,
the band choice and the lock vctrl still come from the quadratic, which passes through the taps that
calibration counts at.

The design fix is the linearised converter of the plan (R14), which holds Kvco within about 8 % over
each half window, so that the counted slope is the slope the loop sees.

The table above is the first ring's. The ring has since been retuned with the linearised converter
(`../ring/ring-tuning.md`), and the model bench still reads the ring's own slope at each lock
point (benches/model.py).

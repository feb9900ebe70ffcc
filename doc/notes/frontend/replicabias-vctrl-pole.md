# Ring bias lagged vctrl by about 3 ns

With the amplifier on the heads, a 30 mV vctrl step moved the foot diode within 1 ns but vbp took
about 5 ns, because the amplifier's 100 uA tail drives about 1.7 pF of head gates (ring, replica and
two select-clock cells). A fitted pole and delay gave 85 MHz and 1.1 ns at tt, the same lag as a
single pole at 54 MHz, against the plan's 100 MHz.

The tail went to 300 uA with a 12/0.5 pair and load, the damping resistors to 24 kohm each, and the
fold mirror to 0.35 um lvt devices. The step response now shows about 5 % overshoot at -40 C. The
ring bench fits a pole and a delay to the cycle counts of all sixteen phases and reads at the band
and vctrl that hold 500 MHz:

| corner | pole (MHz) | delay (ps) | single pole with the same lag (MHz) |
|---|---|---|---|
| tt | 491 | 1206 | 104 |
| slow | 181 | 1399 | 70 |
| fast | 980 | 969 | 141 |

The delay holds most of the lag; at the loop bandwidth only their sum matters, so the model should
use the single pole in the last column. The slow corner stays under 100 MHz, about 2.8 degrees at
3.37 MHz. A self-cascoded mirror without a bias, tried for its temperature behaviour, slowed the fold
node and gave 55 MHz at slow, so it was dropped.

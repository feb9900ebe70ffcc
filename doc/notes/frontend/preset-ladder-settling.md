# Preset ladder of a few microamps cannot settle C1

A ladder drawing a few microamps has a tap resistance near 100 kohm, and with C1 plus C2 (37 pF) the preset would settle with a time constant of about 4 us, far beyond the 0.6 us preset step. We made the ladder about 12 kohm (150 uA at typical, only while en is high, nothing in lock). It reaches 1 % of the mid tap from 0 V in 0.67 us at typical and 0.89 us at the slow corner, so the preset step needs about 1 us. Note that short, wide res_high_po units are dominated by their heads (w=2.85, l=2 is only 370 ohm), so every unit was sized from a measured resistance.

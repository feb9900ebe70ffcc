# Ring tuning over corners

The ring covers 400 to 600 MHz with its eight bands and tunes each band by 34 to 66 % over the
control window (0.3 to 0.7 VDD). The heads and feet starve the stages only lightly, so each band
compresses near its top, and the replica bias's converter adds current that grows faster than vctrl
there. The table is the ring bench's, on the schematic, at each corner's own supply and temperature
(frequencies in MHz at the 0.3, 0.5 and 0.7 VDD taps).

| band | tt | slow | fast |
|---|---|---|---|
| 0 | 548.6 / 681.7 / 797.7 | 459.5 / 549.3 / 625.8 | 742.4 / 936.4 / 1107.8 |
| 1 | 449.0 / 563.1 / 667.9 | 365.9 / 442.6 / 511.4 | 622.3 / 793.2 / 951.4 |
| 2 | 384.1 / 483.8 / 578.0 | 309.2 / 375.3 / 436.8 | 538.1 / 689.6 / 834.4 |
| 3 | 332.8 / 420.1 / 504.7 | 263.9 / 321.2 / 375.6 | 472.8 / 607.6 / 740.2 |
| 4 | 299.8 / 378.8 / 456.6 | 237.7 / 289.6 / 339.3 | 424.3 / 546.3 / 668.0 |
| 5 | 267.9 / 338.2 / 409.5 | 210.1 / 256.0 / 301.1 | 383.5 / 494.0 / 606.7 |
| 6 | 243.8 / 308.1 / 373.7 | 190.5 / 232.3 / 273.1 | 350.7 / 451.4 / 556.2 |
| 7 | 222.5 / 281.4 / 341.1 | 172.6 / 210.5 / 247.9 | 322.3 / 415.1 / 512.9 |

The bench prints the local slope at each tap (from the quadratic through the tap and its two nearest
points of a 0.1 VDD staircase) and the gain-trim code that the logic's rule gives for the band kept
for each ratio:

| corner | code N = 8 | code N = 10 | code N = 12 | hold margin | vctrl lag pole | supply at 500 MHz |
|---|---|---|---|---|---|---|
| tt | 25 (band 3) | 29 (band 2) | 32 (band 1) | 12.6 % | 104 MHz | 3.37 mA |
| slow | 36 (band 2) | 31 (band 0) | 43 (band 0) | 2.1 % | 70 MHz | 2.75 mA |
| fast | 24 (band 7) | 25 (band 5) | 25 (band 3) | 5.7 % | 141 MHz | 4.09 mA |

Every code lies between 20 and 52 with the trim constant 1418 and the 2.5 uA pump unit. The local
slope at a band's end tap stays within 23 % of the slope at its mid tap (tt 22.5 %, slow 21.7 %,
fast 21.7 %), against an aim of 8 %. The supply current is the ring's with its phase buffers and
bias at the band and vctrl that give 500 MHz, so about 6.1 mW at tt; the select-clock stand-in has a
supply of its own.

The ring bench's select-clock stand-in now carries three delay cells, as many as the selector's
select clocks hold. At tt the trim codes stay 25, 29 and 32, the hold margin reads 12.5 % and the
vctrl lag pole 98.9 MHz (104 MHz with two cells). The slow and fast corners and the model bench
were not rerun with the third cell.


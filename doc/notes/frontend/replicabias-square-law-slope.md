# Square-law converter gave a tuning slope that varied threefold

The first replica bias turned vctrl into current with a plain 10/1 NMOS, so the current grew as the
square of the overdrive and started in weak inversion at 0.3 VDD. With the ring's own compression
near the top of a band, band 0 at tt tuned 145 MHz/V at 0.3 VDD, 908 MHz/V at 0.5 VDD and 43 MHz/V
at 0.7 VDD, and each band spanned 2.3:1. The counted half-window slope then says little about the
slope that the loop sees.

The converter is now a native device (nfet_03v3_nvt 0.7/0.9) with a res_high_po source resistor,
which follows vctrl with a near-constant slope from 0.3 to 0.7 VDD, beside a native floor from the
mid-supply reference. Two square-law devices (0.42/4 on vctrl, 2/0.5 on the converter's source) add
current that grows faster than vctrl, against the ring's compression. Bands now tune 1.34:1 to
1.66:1 and the local slope at 0.3 and 0.7 VDD stays within 5 to 23 % of that at 0.5 VDD. The aim
was 8 %: bands 0 and 1 still compress at their top, and the slowest bands are slightly convex at
their bottom, because the compression grows with frequency and one current shape serves every band.

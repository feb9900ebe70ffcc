# No layout slip found that LVS passes and the drawn row catches

A planted layout fault must pass LVS and fail `drawn_fine_steps`. Three slips were tried on a
copy of commit 3be0e09, each built with `make layout` and judged by `signoff run
signoff/interp.toml`.

| slip | LVS | drawn_fine_steps (tt, slow, fast) |
|---|---|---|
| R8 drawn at l = 1.195 instead of 1.915 (transposed digits) | fails: W 2.82 L 1.2 against L 1.915 | met |
| tap 3's wire taken along the row and back three times on metal3 (+14 fF on tap 3) | passes | met: 2.60, 5.24, 1.78 ps |
| fine mux's fsel labels numbered from the driver end | fails: devices wired differently | fails (code 3 has no edge) |

LVS as signoff runs it compares merged resistor, MIM and MOS sizes and the wiring between the
slices, so wrong lengths, unit counts, labels and plate swaps are LVS errors. What it cannot see
is wiring, and the taps are stiff against it: 14 fF on one tap moved the worst step by under 1 ps,
because each tap is driven through a few hundred ohms between two strong ends. A slip that the
row would catch needs tens of femtofarads on one end of the string, or a resistor whose extra
contact heads LVS merges away. Folded strips were tried on the fit deck at tt, with the extracted
netlist edited so that a strip becomes two strips of half its length in series (one more head,
about 280 ohm): R7 folded gave a worst step error of 5.14 ps, and R7 and R8 folded (every strip
over 1.3 um) 5.88 ps, against 2.05 ps unfolded. Both stay inside 7.8 ps at tt, so neither was
drawn, and `fault-layout` stays in `signoff/pending`.

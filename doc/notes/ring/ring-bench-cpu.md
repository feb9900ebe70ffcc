# Ring bench took 12 CPU minutes a corner

The first bench ran 26 decks at tt, each reading the kit (about 3.4 s) and settling ten cycles, and
ran the temperature hold on all eight bands at both ends. It now runs several cases in one deck,
setting the band code, the vctrl wave and the temperature between transients with alter and option,
settles 6 ns after each 0.1 VDD step (within 0.1 % of a 14 ns settle) and reads four cycles, and runs
the hold only on the band kept for each target and, when a 10 % drift could change the choice, its
neighbour. A corner is 7 or 8 decks: 250 to 390 CPU seconds, 150 to 200 s of wall time on two workers,
with the machine shared (the same decks on an idle machine take about a third less). The longest
single deck is 50 to 90 CPU seconds.

# Band bottoms rose from -40 C to 125 C and lost the hold at the fast corner

With the native converter the bottom of each band rose by 14 % at the fast corner and 12 % at the
slow corner from -40 C to 125 C, while the top moved by less than 5 %. At the fast corner 400 MHz
was kept in band 7 at -40 C (bottom 368 MHz) and fell out of it at 125 C (bottom 419 MHz), a hold
margin of -4.7 %. Two causes add: the ring at a fixed bias current runs about 5 % faster at 125 C
near the bottom of a band (9 to 12 % at the slow corner), and the fold mirror's ratio rises at 125 C
by 5 to 20 %, because the input cascode runs short of room when the lvt diode's gate voltage drops.

We moved current from the floor to the converter and made the band bank larger (unit 2.2x2.2 um), so
the bands are wider and band 7 sits lower at the fast corner. The hold margins are now 12.6 % (tt),
2.1 % (slow) and 5.7 % (fast), and range_high keeps 4.3 % at the slow corner. A denser native floor
cancels the drift but raised band 7 at the fast corner past 400 MHz, and a self-cascoded mirror
removed the mirror's drift but slowed the bias (note `../frontend/replicabias-vctrl-pole.md`). The
slow corner's margin is thin; a mirror that keeps its ratio at 125 C is the next step.

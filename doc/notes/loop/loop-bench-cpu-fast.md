# Loop bench over its CPU budget at the fast corner

Superseded by `../ci/ci-time-priority-filler.md` and `../ci/ci-time-fast-corner-newton.md`, which
hold the later CPU figures and the cause of the fast corner's cost. Band and pump code now come
from the model's cold start at ratio 10, not from the tuning table alone.

The loop bench must finish a corner in about 20 CPU minutes and 20 minutes of wall time, because CI
runs it at three corners beside every other bench. On the ring with its replica bias it took:

| corner | bench CPU (s) | wall (s) | transistor run (s) | settling run (s) | model's block runs (s) |
|---|---|---|---|---|---|
| tt | 1308 | 1025 | 934 | 230 | 130 |
| slow | 978 | 736 | 664 | 195 | 106 |
| fast | 2556 | 2211 | 2059 | 275 | 200 |

The transistor run decides it. About 140 s of it is the expansion of the whole deck (a run stopped
after 0.2 ns took 144 s at fast), and the rest is the transient of about 250 ns, which at fast costs
about 2.4 times as much a ns as at tt. The tt run was repeated with the same figures, at 1220 s of
CPU on a quieter machine.

What was tried:

- The bench's own ring runs for the band choice (eleven decks, each loading the kit) are gone. Band,
  code and the first vctrl come from the model bench's tuning table, which the model comparison
  needs anyway.
- The settling run with a 100 ps step limit instead of 40 ps took 73 s instead of about 195 s at
  slow, but it settled in 1.06 us instead of 0.74 us and its first errors moved by 11 to 35 ps, so
  the limit stays at 40 ps.
- The fast transistor deck with reltol 2e-3 instead of the default, run by hand, took 1983 s
  against 2059 s, only 4 % less, while the static phase error moved from 17.1 to 5.1 ps, the spur
  from -46.2 to -42.4 dBc and the start frequency error from 0.03 to 0.13 %. The default stays.

The bench stays over its budget at fast. The next thing to try is a profile of the fast deck's time
steps, to find which nodes hold the step down where tt does not.

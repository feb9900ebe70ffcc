# Select timing that follows the period

The coarse rank must switch after phase k+2 has fallen and before the new leading phase k-1
rises on a down step, that is 2T/16 to 7T/16 after the fall of the leading phase k, counted at the
mux inputs. The old leading tri-state must also be off before phase k rises again at 8T/16. At
600 MHz at the slow corner the window is 208 to 729 ps, and at 400 MHz at the fast corner 312 to
1094 ps. Replica stages follow T/16 at every corner, while gate delays are about twice as long at
slow as at fast, so the fixed gate delay of the coarse clock path must be small for one design to
fit both ends.

## Coarse clock path

| piece | design | slow, 600 MHz | fast, 400 MHz |
|---|---|---|---|
| clock pick | phase k-1 while interval k is selected: slot lines decoded from the rank's lines off the clock path, then nor2, nor4 and nand4, so the timed edge passes one series pair | 218 to 242 ps | about 145 ps |
| replica stages | two delaycells with band banks, driven by the pick and by one 8/4 inverter | about 2T/16 | about 2T/16 |
| receiver, driver | a wide receiver (three phase-buffer inputs) and a 12/6 driver into 16 flops | | |
| clock, fixed part | pick, inverter, receiver, driver, less the two stages' 2T/16 | 370 to 400 ps (529 ps before) | 227 to 238 ps (291 ps before) |
| coarse rank | a true and a complement TSPC flop for each member and group line | 1.5 intervals to a rising line | 0.6 interval |

Each member and group line has a flop for each polarity, so both enables of a tri-state move one
flop delay after the clock. The true flops of member 0 and group 0 and the complement flops of the
other lines are set by reset (`coarsemux_flopsel1`), the others cleared, so code 0 comes out of
reset and no line is made from another line's flop. A line turns on with a rising flop output (two
gates) and off with a falling one (three gates). The turn-off is the later event, and it has the
extra interval up to 8T/16.

The pick takes phase k-1, not the leading phase. A gate whose output swings adds Miller load to its
input phase, and on the leading phase that moved the leading edge by about 4 ps. On the boundary
walk at 500 MHz and tt the jumps from tap 0 to tap 7 fell from 108 to 104 ps and the boundary steps
grew from 1.05 to 1.37 steps to 1.23 to 1.63 steps. Phase k-1 feeds neither mux at code k.

The pick's output is the OR of the inverted phases of the slots that are on, and a new slot turns
on a gate before the old one turns off. On an up step both picked phases are low until 7T/16. On a
down step the new one (phase k-2) rises at 6T/16, so when the lines move later than that the
pick's output falls early, which only shortens the clock's high time. The output never rises out
of turn.

## Where the lines move

Intervals after the fall of the old leading phase, at the mux inputs, read from the development
walks with probes (`benches/window.py --boundaries 2 --probe` under a scratch configuration, up and
down walks, schematic). The last turn-on is the later of the new line's rise and the old
complement line's rise.

| design | slow 600 MHz, last turn-on (bound 7) | slow, last turn-off (bound 8) | fast 400 MHz, first rise of a new line (bound 2) |
|---|---|---|---|
| commit cf4162c | 8.92 (down step into member 0) | 8.05 | 2.53 |
| commit 245fd51 | 6.44 | 7.03 | 2.98 |

The fine rank, clocked one replica stage after the lagging output as before, moves 445 ps after
tap 7 has fallen and 237 ps before tap 0 rises at slow and 600 MHz, and 411 ps and 740 ps at fast
and 400 MHz.

## Failures met on the way

Every run below is the boundary walk on the whole live selector, schematic, at 600 MHz slow and
400 MHz fast unless named.

1. At commit cf4162c member 0 and group 0 came from a flop that held the complement, followed by
   the select inverter, so they turned off two gates earlier and on two gates later than the
   other lines. The up step 7 to 8 read -0.92 ps and the down step 8 to 7 moved the edge by
   +80.7 ps at slow. The true and complement flops fixed the asymmetry.
2. With 16 flops on its net the clock came at 5.44 to 5.80 intervals at slow, the old leading
   path turned off at 8.03 to 8.60 intervals, after phase k rose, and the up steps read -3.4 to
   -7.6 ps. The old pick alone took 246 to 290 ps (four NAND levels) and the inverter pair that
   drives the stage's other input another 160 ps.
3. A second pick on the complement phase, to drop that inverter pair, came 0.85 interval after the
   first, because its timed edge went through the slow edges of the NAND tree. Dropped.
4. The flat pick on the leading phase itself with one replica stage left 1.0 interval at slow and
   0.76 at fast, but lengthened the boundary steps at tt (Miller load, above).
5. A pick of phase k+8, the complement of the leading phase, needs a three-high NMOS stack on its
   timed edge and put the lines about 0.6 interval later, 35 ps inside the 7T/16 bound. Dropped.
6. With 2/0.15 pull-ups in the pick's nor4, its output fell about 500 ps after the picked phase
   rose at slow, so it stayed low for 280 ps of the 1667 ps period and the stages passed clock
   pulses of 27 to 73 ps. The rank never took a new code. The pull-ups are 4/0.15.

## Runs of commit 245fd51

Schematic, `--samples 0`, one run each, CPU of the whole bench and of its longest ngspice run.

| bench | corner | figures | CPU (s) |
|---|---|---|---|
| window, 600 MHz | slow | shortest pulse 46.5 % (774 ps), edge move 0.64 steps, boundary steps -0.17 to 0.64 steps, reset start 1, selector 8.33 mW | 280, longest 128 |
| window, 400 MHz | fast | shortest pulse 44.4 % (1112 ps), edge move 1.45 steps, boundary steps 1.18 to 1.45 steps, reset start 1, selector 6.71 mW | 517, longest 241 |
| selector, 500 MHz | slow | 128 monotonic, steps 8.69 to 23.49 ps, edge move 23.49 ps, shortest pulse 924 ps, reset start 1, 6.84 mW | 1027, longest 502 |
| selector, 500 MHz | fast | 128 monotonic, steps 8.18 to 22.41 ps, edge move 22.41 ps, shortest pulse 884 ps, reset start 1, 7.94 mW | 1441, longest 719 |
| selector, 500 MHz | tt | 128 monotonic, steps 8.24 to 21.26 ps, edge move 21.26 ps, shortest pulse 907 ps, reset start 1, 7.32 mW | 1007, longest 490 |

The selector's steps now come from both walks, so the slow corner's step_max and edge move
(23.49 ps) are a step read from the down walk (note select-window-boundary-steps.md). The window
bench at 400 MHz and fast costs 8.6 CPU minutes, over the 6 that the walk was cut for, since the
fast corner's runs take about 2.4 CPU s a simulated ns.

## Power

The selector draws 7.32 mW at tt on the 500 MHz bench, against 7.2 mW in the CI run of commit
f7a742c. On one walk run both ways (the boundary walk at 500 MHz and tt, four boundaries each way,
the same bench code on both netlists) it drew 7.30 mW at commit cf4162c and 7.38 mW at commit
245fd51, so the change costs about 0.09 mW. By estimate the eight complement flops and the larger
clock driver add about 0.3 mW, and the flat pick saves most of it, since one slot toggles a cycle
instead of four. The 8/4 inverter that drives the first replica stage back at 4/2 and a small
dummy receiver on the unused node of the second stage saved only 0.03 mW on the same walk
(7.35 mW, a scratch copy of commit 3c801be, not kept). The complement flops' clock load is where
the rest would come from.

On the merged selector the 500 MHz figures at slow and fast are superseded by the note `select-edge-move-merged.md`.

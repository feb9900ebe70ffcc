# CI time: the selector as filler, and the loop's fast transistor run alone at the end

Note `ci-time-longest-chain.md` left CI at 67.9 minutes, with about twenty processes sharing the
eight cores and the loop bench's fast transistor run ending last. This note records the next four
attempts. Each was measured with `.ci/run` on a clean clone, HOME an empty folder.

## Attempt 2: fewer processes on the chain's cores (commit 1c9dc66)

- Only the selector bench lowers its priority, and by 19 steps of niceness, on the bench process
  itself, so that every walk and sample it starts inherits it (`spice.lower_priority`). Every other
  run keeps its priority, the loop's settling run among them. The per-run `nice` machinery is gone.
- The loop bench runs its ring and front-end state decks side by side.

`make check` took 3257 s (54.3 minutes): rows 3111 s, faults 129 s, with 302.6 CPU minutes over
the 21 bench runs (377.8 before). CPU minutes a run (tt / slow / fast): loop 23.0 / 20.0 / 47.1,
selector 23.9 / 21.9 / 39.5, ring 8.2 / 5.3 / 7.4, model 3.9 / 3.7 / 5.0, samples 11.1 to 12.5,
logic 0.1.

What the run folders' start and end times show:

- The first eight runs were the ring and model benches at every corner and the loop bench at tt and
  slow, as before. The loop bench at fast took the first free slot at 3.7 minutes.
- Every run but one had ended by 37.5 minutes: the last mismatch samples started at 22 to 25.5
  minutes and ended at 35.3 to 37.5.
- The loop bench at fast ran from 3.7 to 51.9 minutes: its block runs and state runs took about
  4.3 minutes, and its transistor run 37.9 CPU minutes in about 43 minutes of wall time. For the
  last 14 minutes it ran alone.

So the loop's fast transistor run alone sets CI's length. With the selector as filler the other
runs fit around it with room to spare; its own wall time (about 43 minutes) is near the whole
45 minutes.

## Attempt 3: niceness that the scheduler ignored (commit 445f066, stopped)

This run added three changes: the charge pump's unit devices as one device a leg (below), the
divider started 8 ns later in its count (below), and the ring bench and the loop bench at tt and
slow at lower priority. It was stopped 28 minutes in, once a process listing showed why no
priority scheme had ever helped: the loop's fast transistor run at niceness 0 had 14:46 of CPU in
19:25 of wall time, and the selector walks at niceness 19 beside it 14:36 and 14:49 in 19:24.

The kernel runs with autogroup scheduling (`/proc/sys/kernel/sched_autogroup_enabled` is 1), which
shares the cores equally between sessions, and `spice.run` started every ngspice in a session of its
own (`start_new_session`), so each run was its own group at the group's niceness 0. Niceness inside
the runs counted for nothing, in this run and in the two before. Every ngspice and block run now
starts in the bench's session with a process group of its own (`process_group=0`), which the
time-outs still kill as a whole; a test checks both. A check with ten busy processes in one session
on the eight cores gave the one at niceness 0 a whole core (6.01 s of CPU in 6 s) and those at 19
about three quarters each.

## Attempt 4: the pump as one device a leg, and the divider's start (commit d4a1b49, stopped)

- The charge pump held each leg's 2^k unit current sources (and the reference and feed mirrors'
  units) as separate identical devices in parallel, 123 more device instances than it needs. Each
  leg is now one device with `mult` and `m` set to its unit count, which is the same circuit: ngspice
  scales every device of the instance by `m`, `mult` sets the kit's mismatch, and an operating point of
  the old and new pump side by side at code 63 gave the same up and down currents (160.675 uA and
  158.142 uA). The model bench's figures agree with those of the run before to five digits or better.
- The transistor run waited 17.5 to 20 ns after releasing vctrl for the first compared feedback
  edge, since the divider's edges from all-low nodes fell just before the release. Starting the
  divide-by-5 in its count state 0 0 1 put its edges 8 ns later (checked on 30 ns of the whole deck
  at tt, 13.87 against 25.89 ns for its second edge) and saved 12 ns a run.

The run was stopped 21 minutes in. With the priority working, the loop's fast transistor run had a
whole core (16:30 of CPU in 16:31). At tt and slow the transistor runs took 697 and 542 CPU s
(873 and 711 in attempt 2), and the settling runs 110 s (425 s), since the pump is most of the
settling deck. But the earlier first edge shortened the span over which the run reads its starting
frequency (from the last replica edge before the release to the first compared feedback edge) from
about ten replica periods, a whole divider pattern, to about three and a half, and the divider's
pattern moves single periods by up to 0.3 %. The start error read 0.076 and 0.043 % (0.034 and
0.027 % before). In that run static phase error at slow went from 3.3 to 9.8 ps and model error
from 40.4 to 37.6 %. Because the model's curve passes through that reading, the divider's start
was put back to all-low nodes; the pump change stays.

## Attempt 5: the pump change and the working priority (commit f7a742c)

`make check` took 2223 s (37.1 minutes; `.ci/run` 37 minutes 6 seconds): rows 2083 s, faults
127 s, with 254.8 CPU minutes over the 21 bench runs. CPU minutes a run (tt / slow / fast): loop
15.5 / 13.0 / 36.0 (transistor runs 11.3 / 9.1 / 31.5, settling runs about 1.5 each), selector
20.5 / 19.0 / 36.3, ring 6.2 / 3.8 / 5.7, model 2.7 / 2.5 / 3.6, samples 10.6 to 11.8, logic 0.2.

- The model benches ended 1.4 to 2.2 minutes in, and the loop bench at fast took the first slot at
  1.4 minutes and ended at 34.7. Its transistor run had a whole core.
- The selector runs, at niceness 19, filled the other cores; the last two mismatch samples started
  at 23.1 and 23.8 minutes and ended at 34.1 and 34.7, with the loop.
- The pump change cut the transistor runs by about a fifth (679 and 545 CPU s at tt and slow,
  against 873 and 711) and the settling runs to a fifth (87 s against 425 s).

CI is now within 45 minutes on this machine, with about 8 minutes to spare. On two cores the same
254.8 CPU minutes would need more than two hours, so a two-core CI would still need the CPU cost
of the selector and loop benches brought down (pending rows `loop-bench-cpu` and
`selector-bench-cpu`).

The loop figures moved between attempts 2 and 5 although the circuit is the same, which note
`../loop/loop-model-slope-reading-noise.md` follows up.

Design review
=============

The plan was reviewed before any circuit was designed, against the specification and its limits
alone, by working concrete cases through it. A second reading of the plan added five cases (S1 to
S5). The first closed loop on transistors was then reviewed as built, which gave R11 to R18, and
the landing after it gave R19 to R25. Drawing the interpolator and fine mux gave R26 and R27, and the review of the drawn cells gave R28 to
R33, the selector walks on the repaired string gave R34 and R35, and the conditions of use at the pins gave R36. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. Where the covering test belongs to a part that is not built yet, or a figure is still
missed, the row says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Calibration counted at VDD/3, VDD/2 and 2VDD/3 while the range rows read other taps, so at
       the slow corner with N = 12 a reachable target raised band_error. The binary search also
       stops on the band below the target.
     - serious
     - Preset taps at 0.3, 0.5 and 0.7 VDD, and the ring bench reads band edges at exactly those
       taps at the corner's own VDD. After the search the neighbour band is counted too.
     - Ring bench rows ``range_low``, ``range_high``, ``band_overlap``. Logic bench cases
       ``neighbour_rule`` and ``unreachable`` (band_error with the loop left open).
   * - R2
     - Select registers with a fixed delay switch while tap 7 is still high at the fast corner,
       giving a runt of tens of ps.
     - serious
     - The select ranks are TSPC flops clocked through replica ring stages, biased and banded as
       the ring, so their clocks keep their place in the ring interval over corners. The coarse
       rank's clock rises two stages after phase k-2 falls (picked by gates of its own), and the
       fine rank's one stage after the lagging output falls.
     - Selector bench ``no_runt`` (``min_pulse_ps``) at every corner: 905, 919 and 884 ps at tt,
       slow and fast (CI run of commit f7a742c). At 400 and 600 MHz the own rows of bench
       ``window`` (row R19).
   * - R3
     - A binary decode behind the registers passes through other codes on 63 to 64 and picks
       phases that are high.
     - serious
     - The coarse code is decoded before its rank, which holds one-hot member and group lines
       (four of each, for a pick of two levels of four) that drive the tri-state enables directly.
       The fine rank holds the tap in Gray code and decodes behind the rank. One of its flops
       changes a step, so the decode moves from one tap line to the next without passing any
       other.
     - Selector bench sweep up and down across every coarse boundary, 63 to 64 and 127 to 0
       included (``monotonic``, ``no_runt``).
   * - R4
     - Trim counts of mixed lengths and a search that never counts band 0 trimmed the pump to a
       third, so bandwidth and margin failed.
     - serious
     - Two fresh 256-cycle counts of the kept band, a 6-bit pump code (16 to 63) and fc centred at
       2.7 MHz.
     - Model bench rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` at every corner,
       with the codes that the logic chose at ratios 8, 10 and 12. Logic bench case ``trim_range``.
   * - R5
     - A feedback clock that never starts leaves the sequencer waiting with busy high and no error.
     - serious
     - Every count has a time-out that raises an error. The ring bench starts from the operating
       point with no kick.
     - Ring bench (a ring that does not start fails its rows). Logic bench case ``fb_dead``
       (time-out error, no hang).
   * - R6
     - The ring's noise share came to 16.2 ps in total at the slow corner.
     - serious
     - Ring noise of -95 dBc/Hz at 1 MHz, jitter taken at the lowest trimmed fc.
     - Jitter bench at the slow corner, not built yet.
   * - R7
     - The step budget exceeded the 7.8 ps allowance and left out the leading-to-lagging offset.
     - serious
     - At most 7 ps on any step (2 ps nonlinearity, 1 ps ring spacing, 4 ps random), and the
       lagging end falls where the next interval's tap 0 falls.
     - Selector bench step rows at every corner and on the eight mismatch samples at tt, all run
       in CI. ``step_min_mismatch`` is pending (R17).
   * - R8
     - With b = 30 and the replica-bias pole the phase margin at the slow corner fell to 53 degrees.
     - moderate
     - b about 50 with the vctrl parasitics in C2, replica-bias pole above 100 MHz.
     - Model bench ``phase_margin`` at every corner, with the pole that the ring bench measures.
   * - R9
     - A 1 us transistor run does not settle and hold a 1 ns step, and a ring-fit error looks like
       a frequency step.
     - moderate
     - The transistor loop deck costs about 2.7 s of CPU per simulated ns at tt and 7.5 s at fast,
       so the loop bench takes the two runs that the specification allows. The settling run uses a
       phase-integrator oscillator that runs at 500 MHz at the ring-only vctrl of the model bench's
       tuning table, with that table's counted half-window slope as its Kvco, so it does not see
       the whole deck's loads. The transistor run starts from a vctrl corrected on the whole deck,
       and the starting frequency error is printed.
     - Loop bench at every corner, with the CPU time of each run printed (``transistor_cpu_s``,
       ``settling_cpu_s``). ``model_agreement``: 19.1, 41.9 and 14.7 % at tt, slow and fast (CI
       run of commit f7a742c), slow pending. The deck's slope for the model comes from two
       readings only 3 mV apart at tt and repeats to about 3.5 % between runs of the same circuit,
       which moved the tt figure from 12.5 to 19.1 % (note
       ``doc/notes/loop/loop-model-slope-reading-noise.md``).
   * - R10
     - Static phase error read at the PFD inputs has no meaning before a phase trim.
     - moderate
     - The divider is clocked through a code-0 replica of the output path, and refbuf's delay
       matches the divider's clock-to-output.
     - Loop bench ``static_phase_error``, read in the transistor run as the PFD offset at which
       the pump's net charge is zero (balance offset) plus the path offset from the pin to clk_out
       against refclk to fb. The mean pin-to-clk_out offset over the locked cycles
       (``pin_to_clk_out_in_lock_ps``) and the settling run's PFD offset are printed beside it.
   * - S1
     - The select registers are clocked by the clock that they select, so if every leading line
       comes up low, clk_out stays dead and reset does not help.
     - serious
     - rst_n asynchronously forces the coarse and fine ranks to code 0, and each of their flops
       also clears its precharged node under reset, so a release under a resting clock keeps
       code 0. The Gray synchronisers have no reset, since the ranks take code 0 on reset and the
       staged code after it. The replica path that clocks the divider has code 0 wired in and no
       registers.
     - Selector bench ``select_reset_start``: a run that starts with every select line low, then
       applies reset.
   * - S2
     - A band chosen at -40 C cannot hold its target at 125 C when the overlap is only 3 %.
     - serious
     - Each band tunes far wider than the band step, so that half the overlap exceeds one band's
       drift over temperature.
     - Ring bench ``band_temperature_hold``: the band chosen at one end of the temperature range
       is checked at the other.
   * - S3
     - Keeping the band with the nearer mid count can reject a target that the other band reaches.
     - moderate
     - The calibration counts the nearer band's outer tap and keeps the other band unless the
       target is passed by at least one count.
     - Logic bench case ``neighbour_rule``, and the planted fault ``neighbour_outer_tap`` that
       the logic bench catches.
   * - S4
     - The select timing bound left out the coarse mux delay, so a runt can appear at 600 MHz.
     - serious
     - The select change is judged against the phases at the mux inputs, with mux and clock
       buffer delay included.
     - Selector bench at 500 MHz in CI. At 400 and 600 MHz the own rows of bench ``window``
       (row R19).
   * - S5
     - An even-stage differential ring has a latched DC state that the start from the operating
       point never finds.
     - serious
     - The NMOS half of each stage's cross-coupled latch (3/0.15) returns straight to ground
       instead of through the foot. With both nodes of a stage high it sinks more than the head
       delivers, pulls both nodes into the latch's gain region, and the ring leaves the latched
       state within a few cycles. The series NMOS stacks of the first cut were removed (note
       ``doc/notes/ring/ring-latched-start-fast-stage.md``).
     - Ring bench ``ring_latched_start``: runs in the slowest and fastest band started from the
       latched state, 2 of 2 at tt, slow and fast (CI run of commit f7a742c).
   * - R11
     - Fine steps followed absolute R and C instead of the ring interval (tap 0 to tap 7 spanned
       150 ps of 125 ps at slow, 112 monotonic codes), and the coarse steps up gave a 695 ps pulse
       at slow.
     - serious
     - The string sits between strong pre-buffers with C2 carrying copies of the tap receivers, and
       R1 to R8 were refitted to simulated taps through each selected tap. The coarse and fine ranks
       have clocks of their own from replica-stage delay cells, take each code in the same output
       cycle, and the coarse rank holds one-hot member and group lines. A row of the project's own
       bounds the edge move. The first edge after a coarse step comes 3 to 5 ps late, so the fit
       aims each interval's first step 4 ps longer and the six after it shorter, holding tap 7 (notes
       ``doc/notes/selector/selector-step-min-*``).
     - Selector bench at every corner (CI run of commit f7a742c): 128 monotonic codes, steps 13.07 to
       19.27 ps (tt), 9.06 to 21.26 ps (slow) and 10.50 to 21.86 ps (fast), edge move at most
       23.01 ps (slow, 0.4 ps inside its bound), shortest pulse at least 884 ps. At 600 MHz and
       slow the boundary steps fall to about 0 ps (note
       ``doc/notes/selector/selector-select-window-600-slow.md``).
   * - R12
     - A selector corner cost about an hour of CPU, so the eight mismatch samples never ran.
     - serious
     - The bench starts the ring from the settled state of a short tuning run in the same bench
       and steps one code an output cycle, and a sample walks up once. A corner's walks up and
       down run side by side from the same tuned ring state, each with its own reset. A phase-path
       walk with the select lines from sources was tried three times and did not agree with the
       whole selector within 1 ps, so every run keeps the whole live selector.
     - Selector bench CPU time at every corner and sample in CI (README, CI run of commit f7a742c):
       1231, 1140 and 2179 s at tt, slow and fast and 635 to 707 s a sample, over the 720 s and
       360 s asked, and on the pending list. The eight samples run and give values.
   * - R13
     - CI took 64 minutes before the model, the logic, the samples and the faults.
     - serious
     - ``make check`` prints the CPU time of every bench run with their total and the longest run.
       The selector's walks run side by side. The selector bench, the ring bench and the loop bench
       at tt and slow run at lower priority than the loop bench at fast, whose transistor run is the
       longest chain, and every ngspice run stays in its bench's session, since autogroup
       scheduling ignored niceness across sessions. The charge pump's unit devices are one device
       a leg with ``mult`` and ``m``, which cut the loop's transistor runs by a fifth (notes
       ``doc/notes/ci/ci-time-longest-chain.md``, ``doc/notes/ci/ci-time-priority-filler.md`` and
       ``doc/notes/ci/ci-time-fast-corner-newton.md``).
     - CI log with each bench's CPU time (CI run of commit f7a742c): ``make check`` took 37.1
       minutes on 8 cores (2083 s for the rows, 127 s for the faults, 254.8 CPU minutes). A
       two-core machine would still need more than two hours (pending ``loop-bench-cpu`` and
       ``selector-bench-cpu``).
   * - R14
     - The trim rule gave a pump code near 12 on a ring of 631 to 671 MHz/V, and the transistor run
       read 56.5 uA of pump gain where the front end measured 40.5 uA.
     - serious
     - The ring was retuned with a linearised replica bias (degenerated converter) for bands of
       about 250 MHz/V, and the trim codes are 24 to 43 at every corner and ratio. The gain excess
       came from the pump's source nodes charged at the run's start, and the loop bench now starts
       the front end at its operating point. Bench and logic use one rule, and a code out of range
       is an error in both.
     - Ring bench trim codes, model bench ``bandwidth_low``, ``bandwidth_high`` and
       ``phase_margin`` at every corner, logic bench case ``trim_range``, loop bench
       ``trim_error`` and ``pump_gain_transistor_run_ua``.
   * - R15
     - Static phase error 149 ps at slow against 150 ps.
     - serious
     - refbuf holds a copy of the divider's output stage and the divider's clock a copy of the
       refbuf receiver, and the front end starts at its operating point.
     - Loop bench ``static_phase_error`` (balance offset plus path offset, as in R10): 0.8 ps
       (tt), 6.7 ps (slow) and 11.6 ps (fast) (CI run of commit f7a742c; the same circuit read
       1.2, 3.3 and 18.7 ps in the CI run of commit 1c9dc66, note
       ``doc/notes/loop/loop-model-slope-reading-noise.md``).
   * - R16
     - The spur was read over cycles that held the decay of the starting step.
     - moderate
     - The transistor run holds four reference cycles with no step, where the spur is read, and
       applies the step after them for the correction and the model comparison.
     - Loop bench ``spur_dbc``: -45.3, -46.1 and -50.3 dBc at tt, slow and fast (CI run of commit f7a742c).
   * - R17
     - A tap receiver's threshold sigma made a step sigma near 3.7 ps against the 7.8 ps allowance.
     - serious
     - Larger tap receivers between strong pre-buffers, with their load counted in the refit.
     - Selector mismatch rows on the eight samples (CI run of commit f7a742c): 128 monotonic codes on
       every sample and the largest step at most 22.90 ps, but the smallest step is 3.25 ps on
       sample 4 and 6.28 ps on sample 2, so ``step_min_mismatch`` is pending. The receivers were
       made 2.5 times larger. Runs with one device group's mismatch taken out show that the
       fine-mux tri-states carry most of the per-tap error (samples 4 and 2 then read 8.41 and
       12.02 ps); tri-states or receivers at four times their area without a refit did not help
       (note ``doc/notes/selector/selector-mismatch-fine-tristates.md``).
   * - R18
     - More load on vbp and vbn lowers the replica bias's pole, which the margin did not see.
     - moderate
     - The ring bench measures the vctrl-to-frequency response with the select clocks' three
       delay cells and their band banks on vbp and vbn, and the model bench's phase margin uses
       that pole.
     - Model bench ``phase_margin`` at every corner, ring bench ``vctrl_pole_mhz``.
   * - R19
     - The coarse rank was clocked two replica stages after phase k-2 fell, behind four NAND levels
       of the clock pick, a buffer pair, a receiver, a driver, the flop and a select inverter. At
       slow and 500 MHz the lines moved 5.9 intervals after the leading phase on an up step and 7.0
       on a down step, against the 7T/16 bound, and at 600 MHz and slow about 146 ps late, which
       gave steps of -1.06 ps, a 121.9 ps edge move and a 658 ps pulse. Member 0 and group 0 came
       from flops that held the complement.
     - serious
     - The pick takes phase k-1 through a flat gate tree (the timed edge passes one series pair)
       into two replica stages, so the fixed part of the coarse clock path fell from 529 to about
       385 ps at slow and from 291 to about 232 ps at fast. Every member and group line has a true
       and a complement flop, and the true flops of member 0 and group 0 are set by reset (note
       ``doc/notes/selector/select-window-timing.md``).
     - Own rows ``window_600_slow_*`` and ``window_400_fast_*`` (bench ``window``: walks across
       every interval boundary, up and down). On the merged selector the string spanned about
       0.96 of an interval at 600 MHz and slow, and the boundary steps read -0.15 steps there.
       The string now divides between ends of nearly equal capacitance and stiffer pre-buffers,
       so its span follows the interval (note ``doc/notes/selector/interpolator-span.md``). In
       the CI run of commit b838461 the shortest pulse read 43.0 % (slow, 600 MHz) and 46.6 %
       (fast, 400 MHz), the edge move 1.42 and 1.02 steps and the boundary steps 0.73 to 1.42 and
       0.65 to 1.02 steps, and the 500 MHz selector rows were met at tt, slow and fast (steps
       9.21 to 19.67, 8.62 to 22.54 and 8.40 to 22.28 ps). The run at ss, 1.71 V, -40 C
       is in note ``doc/notes/selector/select-window-cold.md``, rerun on the present string. The loop bench at tt then showed that the synchronisers, left out of reset, could
       hand the ranks a two-hot code after a short reset and stop the select clocks. They are now
       reset with the ranks, and the selector bench powers them up holding code 127, which fails
       the reset check on the old coarse mux (note ``doc/notes/loop/loop-tt-merged-selector.md``).
   * - R20
     - ``model_error_pct`` fitted the model's curve to the transistor run that judged it (a slope
       from two in-run readings 3 mV apart) and counted the start's creep of about 10 ps a cycle
       at slow as model error.
     - serious
     - Superposition: the transistor deck runs twice from one start, with and without the step,
       and the model likewise from that start. The figure is the largest per-cycle difference of
       the two differenced responses over ten compared cycles. The model's curve and Kvco near
       lock come from a ring run with the loop's loads at the lock vctrl and 40 mV either side,
       and the settling run's oscillator takes the same slope. The bench fails when its two
       transistor runs differ by more than 1 ps before the step (note
       ``doc/notes/loop/model-agreement-superposition.md``).
     - Loop bench ``model_agreement``: 7.3, 6.2 and 6.9 % at tt, slow and fast
       (``signoff sim``, commit 8365b7a, before the selector changes were merged), and 10.5, 8.4
       and 7.5 % on the present selector (CI run of commit b838461).
   * - R21
     - At ratio 12 on a slow ring band 0 was kept only at 65 counts, so a band 0 that tops out
       between 600 and 609 MHz raised band_error though it reaches 600 MHz. The rule at band 7
       was the other way round.
     - serious
     - When the last trial and its neighbour lie on one side of the target, the nearer one goes to
       the gain trim, whose 256-cycle reach test decides (note
       ``doc/notes/logic/band-choice-fast-end.md``).
     - Logic bench cases ``fast_end`` (605 MHz), ``fast_end_601``, ``fast_end_short`` (595 MHz,
       band_error on band 0) and ``slow_end`` (band 7 down to 397 MHz at ratio 8). The old rule
       failed ``fast_end_601``.
   * - R22
     - ``step_min_mismatch`` read 6.28 and 3.25 ps on samples 2 and 4. The minimum-length fine
       tri-states carried a tap part of 2.7 to 3.1 ps sd, and an interval part of 3.0 to 4.7 ps sd
       was unplaced.
     - serious
     - Each tap reaches the fine-mux bus through its receiver, a two-inverter sharpener and a
       tri-state whose timed p pair is wide and short, and the string is refitted. Zero-mismatch
       runs place the interval part in the delay cells' latch pairs and the phase buffers' first
       stage; a ring phase feeds both ends of neighbouring intervals, so it cancels in the
       boundary steps, and the ring was not resized (note
       ``doc/notes/selector/selector-step-min-attempt-3.md``, the third recorded attempt).
     - Selector mismatch rows on the eight samples and the power row at tt: on the fine path alone (``signoff sim``,
       commit b862307) every sample held 128 monotonic codes with steps of 9.87 to 22.79 ps, the
       step sigma 1.76 to 2.94 ps against the 1.8 ps aimed at, and the live selector drew 7.60 mW
       at tt (7.20 before). With the string whose span follows the interval (CI run of commit
       b838461) every sample holds 128 monotonic codes, and ``step_min_mismatch`` misses on
       sample 3 alone (7.23 ps) and ``step_max_mismatch`` on sample 6 alone (25.36 ps), both
       pending. The loop drew 17.43 mW at tt with the replica's leading end at half scale.
   * - R23
     - ``make check`` compared signoff's last line with the verdict words, and ``make sim``
       counted the printed rows.
     - moderate
     - ``make check`` fails when a test fails or ``signoff run`` exits non-zero, and ``make sim``
       returns the status of ``signoff sim``.
     - Makefile.
   * - R24
     - The compositions behind binding rows had no tests, and the ring bench's overlap read two
       bands together when the bands ran the other way.
     - moderate
     - The loop bench's reference step, superposition difference, static phase error
       (balance plus path offset), cycle counts, spur and power windows are functions of
       ``benches/measure.py``, and the ring bench's band order, range and overlap of
       ``benches/ringmeasure.py``, each with tests (known 40 ps offsets in both signs, a 200 ps
       step against a factor of 2, a missing edge that must fail, bands in both orders). The
       selector bench reads monotonic codes and steps from both walks.
     - pytest (``tests/test_measure.py``, ``tests/test_loop_bench.py``,
       ``tests/test_ringmeasure.py``, ``tests/test_windowmeasure.py``).
   * - R25
     - Docs untrue to the netlist: the S5 fix, the pump note, the settling run's oscillator, the
       static phase error's reading, old plots, and 66 notes in one folder with none marked
       superseded.
     - moderate
     - The rows above and the notes corrected to the netlists and benches, the notes grouped by
       block with an index that gives each note's status (``doc/notes/README.md``), and the plots
       redrawn with ``make plots``.
     - Reading. The plots were redrawn with ``make plots`` from the tt runs of the CI run of
       commit b838461.
   * - R26
     - The interpolator and fine mux were judged on schematics with 1 fF tap wires. Drawn, each tap
       carries about 8 fF of wiring, tap 0 and the lagging end 57 and 76 fF, and the fine mux's bus
       33 fF. The first extraction tilted the steps from 20.6 ps into tap 1 to 9.0 ps into tap 7 at
       tt (11.0 ps off at slow).
     - serious
     - Both cells are drawn in Magic from the kit's generators (``layout/``), the string as one row
       of 42 strips in equal slots with equal tap wires and the fine mux as eight equal slices. The
       string is fitted on the extracted cells (``interpolator_gen.py --fit --extracted``), C2 is
       set to 864 fF on that deck, and a test holds the layout script's strip lengths to the
       schematic (note ``doc/notes/layout/drawn-string-span.md``).
     - ``signoff/interp.toml``: zero DRC errors, LVS match, ``drawn_fine_steps`` 1.97, 4.51 and 2.51 ps at tt, slow and fast. The selector,
       window and loop rows of ``pll.toml`` run on the extracted cells (CI run of commit e75db6e):
       the 500 MHz selector rows hold at every corner (steps 11.55 to 19.99, 8.52 to 22.10 and 9.80
       to 21.65 ps), but power at tt (18.27 mW) and the 600 MHz slow window (39.3 %, boundary step
       0.01 steps) miss with C2 at 864 fF and stand pending, and the static phase error rose to
       about 53 ps as the replica string is not drawn.
   * - R27
     - No planted layout slip passed LVS and failed the drawn row. LVS compares merged resistor,
       MIM and MOS sizes and the slices' wiring, and on the first drawn string the taps were stiff
       against wiring (14 fF on one tap moved the worst step by under 1 ps).
     - moderate
     - Planted fault ``r6_folded`` of ``signoff/interp.toml``: every unit of R6 drawn as two
       series strips of half its length. Netgen merges the halves by length, so LVS passes, while
       each unit gains a second pair of contact heads (note
       ``doc/notes/layout/layout-fault-folded-strip.md``).
     - ``signoff run signoff/interp.toml`` on the circuit of commit 7bc26d7: the fault reads 9.82
       ps at slow against 7.8 ps, where the string without it reads 7.01 ps.
   * - R28
     - Three rows met on the schematic cells missed on the drawn ones and stood on
       ``signoff/pending``: power at tt (18.27 mW), the shortest pulse at 600 MHz and slow
       (39.26 %) and the smallest boundary step there (0.01 steps).
     - serious
     - The string's ends drawn alike and lighter, the replica on the drawn cell, the select clocks
       on a filtered bias copy (R29 to R31, R34), and the three lines taken off the pending list.
     - ``signoff sim`` on the circuit of commit 7bc26d7: ``power`` 17.64 mW,
       ``window_600_slow_min_pulse`` 41.09 %, ``window_600_slow_step_min`` 0.60 steps, all met.
   * - R29
     - The replica path kept an undrawn string with wire estimates and trailed the drawn live path
       by about 55 ps, so the static phase error read 52.9, 66.8 and 52.8 ps.
     - serious
     - ``selector_replica`` instantiates the drawn ``interpolator`` itself. Its output buffer
       carries gate dummies and a gate load in place of MIMs, which followed the cap corner (25 ps
       slow at slow). The loop bench prints ``live_minus_replica_ps`` and the project's row
       ``replica_tracking`` holds it within 20 ps (note ``doc/notes/loop/replica-drawn-string.md``).
     - Loop bench on the circuit of commit 7bc26d7: ``live_minus_replica_ps`` -3.79, -8.57
       and -5.82 ps, static phase error 5.75, 12.09 and 1.92 ps at tt, slow and
       fast. The aim of 10 ps is missed at slow.
   * - R30
     - The tap span did not follow the interval: C2 at 864 fF delayed the lagging end by a fixed
       time, so the span fitted 500 MHz and tt alone.
     - serious
     - Both ends drawn alike (last pre-buffer stage 10/25 n/p, 400 fF, mirror-image wiring, one
       receiver load each), R1 to R8 fitted on the extracted cells over five points and set on
       the drawn, window and selector benches. The ends alike do not make the span follow by
       construction: the string takes current from the leading end and hands it to the lagging
       one, which falls early by 0.14 to 0.26 of the interval with the corner, and the taps'
       delays through the string are a fixed time (note
       ``doc/notes/layout/interpolator-alike-ends.md``).
     - Window bench on the circuit of commit 7bc26d7: boundary steps 0.60 to 1.35 and 1.20 to
       1.44 steps at 600 and 400 MHz at slow, 1.11 to 1.35 and 1.27 to 1.39 steps at 600 and 400
       MHz at fast (the rows' points in CI, the others outside it), and 1.08 to 1.38 steps at 600 MHz
       and tt. At 400 MHz and tt the first step from a code held since reset reads 1.51 steps
       (``window-range-ends``). At ss, 1.71 V, -40 C they read
       1.88 to 2.40 and 1.99 to 2.21 steps, which stands open as ``window-cold`` in
       ``signoff/pending``.
   * - R31
     - Power 18.27 mW at tt, with the string's ends switching about 1.75 pF.
     - serious
     - Last pre-buffer stage from 18/45 to 10/25 and the ends from 750 and 864 fF to 400 fF each,
       one receiver copy on the far end instead of eight. The loop bench prints power by block
       (README, "Power by block").
     - Loop bench on the circuit of commit 7bc26d7: 17.64 mW at tt. The 17 mW aim was not
       reached.
   * - R32
     - The window pulse rows judged clk_out's duty cycle and the bench's own jumps, and the
       edge-move rows repeated the step rows.
     - moderate
     - clk_out's duty cycle over the cycles that hold one code, and the pulse that each code
       change falls in against the old code's pulse of that polarity less the change's nominal
       move, each with rows of the project's own at 500 MHz at every corner and at both window
       points. The edge-move rows' texts say that they repeat the step rows (note
       ``doc/notes/selector/select-duty-pulse-change.md``).
     - Selector and window benches with pytest on pulse trains of known answer. On the circuit of
       commit 7bc26d7 the pulse change reads at most 0.53 steps at 500 MHz and 0.46 steps at 600
       MHz and slow, where it read 1.09 steps on the string with C2 at 864 fF.
   * - R33
     - The committed string no longer followed equations (1) to (3), and the generator's comments
       said otherwise.
     - moderate
     - The generator's comments give the committed values and the equations' C2 (654 fF at C1 =
       400 fF), a test reads the committed netlist against the fit file, and the README lists the
       equations' values beside the committed ones with each reason. The datasheet, which must
       list them too, stands in ``signoff/pending``.
     - ``tests/test_interpolator_gen.py``; reading.
   * - R34
     - The select clocks' replica stages shared the ring's bias lines and kicked them at times that
       move with the coarse code. The ring's phases stood up to 8 ps off even spacing in a pattern
       that turned with the code, and its period jumped by up to 10 ps at a coarse change, which
       spread the walks' steps by about 4 ps.
     - serious
     - The select clocks run from a copy of the bias through 20 kohm and about 1.5 pF (a 30 ns
       pole); the benches start the copy at the ring's levels, and the ring bench's stand-in for
       the select clocks carries the same filter (note
       ``doc/notes/selector/select-clock-bias-kick.md``).
     - Selector and window benches at every corner.
   * - R35
     - The selector and window walks ran at a 20 ps step limit, which moved the steps read at
       clk_out by up to 2.5 ps at fast and 2 ps at tt, more than the rows' margins.
     - serious
     - The walks and their tuning runs take a 10 ps limit, within 0.6 ps of runs at 8 ps and at
       reltol 1e-4, at about 1.45 times the CPU at tt and slow (note
       ``doc/notes/selector/selector-walk-time-step.md``).
     - Selector and window benches; the CPU time stands in ``selector-bench-cpu``.
   * - R36
     - 2 ns reference edges at fast, a phase pin 20 fF heavier at slow, and the 500 MHz steps at
       ss, 1.71 V, -40 C fail rows.
     - moderate
     - Conditions in the README, the cold case in ``window-cold``.
     - Reading.

# Design notes

Each note records one design failure or bench problem: its cause, the fix, and the runs behind its
figures. The notes sit in one folder per block. A note's figures come from the commit in the last
column or an earlier one and were not rerun for this index. The latest CI figures are in the
project's README and in `signoff/pending`.

The status says how a note stands against the netlists and benches of this tree. A current note is
true to them. A superseded note was overtaken by the change or note named, and says so at its top.
An attempt record is a repair attempt kept as history.

## ring

| note | what it holds | status | written at |
|---|---|---|---|
| `ring-tuning.md` | band frequencies at the three taps, trim codes, hold margins and vctrl pole at each corner | current; tables from the ring bench before the third select-clock cell, tt rerun with it | ad68e73 |
| `ring-latched-start-fast-stage.md` | faster stage kept the latched state; latch NMOS returned to ground, breaker stacks removed | current | a93b7a0 |
| `ring-latched-start.md` | series NMOS breaker stacks against the latched state | superseded by `ring-latched-start-fast-stage.md` | e2155df |
| `ring-band-temperature-drift-bottom.md` | band bottoms rising with temperature; larger band bank and the hold margins | current | a93b7a0 |
| `ring-band-temperature-drift.md` | fixed bias current from a 10/2 NMOS falling with temperature | superseded by `ring-band-temperature-drift-bottom.md` | e2155df |
| `ring-self-bias-replica.md` | self-biased replica set the ring current; replica devices now held on | current (the amplifier has since moved to the heads) | e2155df |
| `ring-bench-cpu.md` | ring bench cases in one deck with alter and option, CPU a corner | current | a93b7a0 |
| `overlap-band-order.md` | band overlap read in frequency order, so a reversed band numbering cannot pass a gap | current | 5db1b52 |

## frontend

| note | what it holds | status | written at |
|---|---|---|---|
| `refbuf-divider-paths.md` | static phase error as balance plus path offset; each path holds a copy of the other's stage | current | 12d93e9 |
| `refbuf-short-pulse.md` | flop copy in refbuf losing an edge after a short pulse; settling run's reference at 8 ns | current | 12d93e9 |
| `pump-source-switch-charge.md` | source-switched pump leaking charge; short sources with cascodes, MOS decoupling | current | e2155df |
| `mos-finger-binning.md` | multi-finger devices pick the wrong model bin; single fingers, pump legs with `mult` and `m` | current (corrected to the pump's `mult` and `m`) | e2155df |
| `preset-ladder-settling.md` | 12 kohm preset ladder that settles C1 in under 1 us | current | e2155df |
| `frontend-divider-first-edge.md` | chain run pairing every feedback edge, `chain_skipped_cycles` | current | e4f5691 |
| `bench-static-inputs.md` | high static inputs tied to a vhi node | current | e2155df |
| `replicabias-square-law-slope.md` | native converter with a source resistor and two square-law devices for curvature | current | a93b7a0 |
| `replicabias-converter-headroom.md` | converter into a folded lvt mirror, amplifier on the heads | current | a93b7a0 |
| `replicabias-vctrl-pole.md` | bias lag behind vctrl; 300 uA tail, 24 kohm damping, pole and delay at each corner | current | a93b7a0 |
| `replicabias-loop-oscillation.md` | bias ringing at 100 MHz; damping resistors at rmid | cause and fix current, values superseded by `replicabias-vctrl-pole.md` | e2155df |
| `replicabias-stuck-high.md` | bias stuck with rmid near the supply; own damping pair and reference capacitor | partly superseded: the vbn follower is gone (`replicabias-converter-headroom.md`) | e2155df |

## selector

| note | what it holds | status | written at |
|---|---|---|---|
| `replica-selector-dead.md` | replica path that never started the divider; `coarsemux_fixed` with code 0 wired in | current | 58dd147 |
| `selector-operating-point.md` | selector decks start from `uic` in a defined dead state | current | f83c3fe |
| `selector-reset-stale-precharge.md` | reset clearing the TSPC precharge node; consistent power-up state | current | 2be99ea |
| `selector-powerup-masked.md` | power-up from `uic` that masked the reset test | superseded in part by `selector-reset-stale-precharge.md` | e2155df |
| `selector-walks-side-by-side.md` | up and down walks as two runs side by side, and which figures each gives | current | 0b15256 |
| `selector-cpu-path-walk.md` | selector deck cost; three phase-path walks that missed the whole selector by up to 7.6 ps | current | 2be99ea |
| `selector-parse-time.md` | netlist expansion time against device count | figures of the first deck; present deck in `selector-cpu-path-walk.md` | e2155df |
| `selector-bench-time-limit.md` | three-run sweep against sign-off's time limit | superseded by `selector-walks-side-by-side.md` | e54fc4f |
| `selector-one-cycle-codes.md` | one-cycle down sweep that skipped codes | superseded by `selector-walks-side-by-side.md` | 58dd147 |
| `selector-fast-step-min.md` | short step after each coarse step, and the short deck for repairs | superseded by the attempts below; its cause analysis holds | 648acf5 |
| `selector-step-min-first-resistor.md` | attempt 1: a longer R1 on the short deck | attempt record, led to attempt 4 | c2c91e6 |
| `selector-step-min-lead-capacitor.md` | attempt 2: a smaller C1 | attempt record, dropped | c2c91e6 |
| `selector-step-min-fine-clock.md` | attempt 3: an earlier fine clock | attempt record, dropped | dc4bec0 |
| `selector-step-min-r1-full-runs.md` | attempt 4: R1 at five units, full selector runs | attempt record, superseded by attempt 5 | d2070c0 |
| `selector-step-min-fit-first-step.md` | attempt 5: the fit aims each interval's first step 4 ps longer; corner figures | current, kept in the circuit | d2070c0 |
| `selector-mismatch-fine-tristates.md` | fine-mux tri-states carry the tap part of the mismatch; `step_min_mismatch` attempts 1 and 2 | attempt record; the fine path is rebuilt in `selector-step-min-attempt-3.md` | 0cf6e12 |
| `selector-mismatch-step-sigma.md` | first step spread over the eight samples | superseded by `selector-mismatch-fine-tristates.md` | 2be99ea |
| `selector-select-window-600-slow.md` | select window runs at 400 and 600 MHz; 600 MHz at slow fails | superseded by `select-window-timing.md` | 8276927 |
| `selector-select-window.md` | first-cut select rank too late for a down step | superseded by the rebuilt coarse mux (design review row R11) | e2155df |
| `interpolator-fast-slope.md` | first string at a 6 V/ns tap slope | superseded by the string between strong pre-buffers (design review row R11) | e2155df |
| `select-window-timing.md` | coarse rank clocked from phase k-1 through a flat pick and two replica stages, true and complement flops; where the lines move at 600 MHz slow and 400 MHz fast | current | 2acae8d |
| `select-window-boundary-steps.md` | window bench's boundary steps; the string's span at 600 MHz slow and the walk-direction error of the first edge | span superseded by `interpolator-span.md`; the direction error's reading holds | 0df94ba |
| `select-window-cold.md` | window runs at ss, 1.71 V, -40 C at 400 and 600 MHz, before and after the span string; boundary steps of 1.6 to 2.5 steps there | current | b838461 |
| `selector-step-min-attempt-3.md` | `step_min_mismatch` attempt 3: sharpened fine-mux paths, refit, the eight samples; where the interval part comes from | current | b862307 |
| `select-edge-move-merged.md` | `select_edge_move` and `step_max` at slow on the merged selector; the fine-clock sharpener copy, tried and reverted | superseded by `interpolator-span.md`, which meets both rows | 33487e7 |
| `interpolator-span.md` | tap span against the interval; C2 near C1, a 1.5 times string, a wider pre-buffer and slower ends, the span check, three attempts on the window and 500 MHz rows, the tt samples, the replica's leading end at half scale for power | superseded by `layout/interpolator-alike-ends.md` (ends alike) and `loop/replica-drawn-string.md` (the replica carries the drawn cell) | dbc0b72 |
| `select-clock-bias-kick.md` | the select clocks' replica stages kicked the ring's bias and moved its phases with the code; a filtered bias copy, and the benches' start of it | current | 2d2c982 |
| `selector-walk-time-step.md` | walk steps off by up to 2.5 ps at a 20 ps step limit; settings compared at each corner, 10 ps kept | current | 7bc26d7 |
| `select-duty-pulse-change.md` | duty cycle over the steady cycles and the pulse at each code change, select lines carried to clk_out from the data they switch; window runs at slow and fast, selector at tt | current | fbb804b |
| `selector-step-max-attempt-3.md` | `step_max_mismatch` attempt 3: tap 6's receiver found as sample 6's cause; receivers at twice their area, not kept | attempt record | 7fdbc0e |

## layout

| note | what it holds | status | written at |
|---|---|---|---|
| `interpolator-alike-ends.md` | ends drawn alike at 400 fF and 10/25 n/p; the string's own current makes the lagging end early; five-point fit, the window walk's spread, the selector rows at tt and fast and the string W7, window runs at the other ends of the range and cold, power | current | 7bc26d7 |
| `layout-fault-folded-strip.md` | the planted layout fault: R6's units drawn folded, LVS passes, caught at slow; the slips tried before | current | 7bc26d7 |
| `drawn-string-span.md` | extracted tap wiring tilted the steps; fit on the extracted cells, C2 at 864 fF, strip lengths on the grid | superseded by `interpolator-alike-ends.md` | 3be0e09 |

## loop

| note | what it holds | status | written at |
|---|---|---|---|
| `loop-bring-up.md` | how the loop was first closed, block by block | current, as history | f83c3fe |
| `loop-cpu-two-runs.md` | why the loop bench takes the two-run route; KLU | reason current; settling oscillator and run length corrected at its end | 5b2883b |
| `loop-frequency-readings.md` | starting the transistor run in lock: two readings, a secant and a held vctrl | current | 12d93e9 |
| `loop-fast-frequency-window.md` | four-period readings in 24 ns at the fast corner | superseded by `loop-frequency-readings.md` | f6662c5 |
| `loop-pump-start-tail.md` | false pump gain and balance from the start; front end from its idle operating point | current | c653754 |
| `loop-pump-bias-start.md` | pump bias kicked above the rail at the start | superseded by `loop-pump-start-tail.md` | aefed6b |
| `loop-trim-code.md` | the trim rule in the loop bench and `trim_error` | current (band and code now from the model's cold start) | 0c447f4 |
| `replica-drawn-string.md` | replica path on the drawn interpolator; `live_minus_replica_ps`, its row, and power by block; replica output buffer from the live stage's units with gate dummies and a gate load | current | 27f9183 |
| `loop-power-replica-string.md` | replica string without its lagging end, 1.5 mW less at tt | superseded by `replica-drawn-string.md` | 34335a6 |
| `loop-power-after-selector-repairs.md` | 18.15 mW at tt after the selector repairs | superseded by `loop-power-replica-string.md` | 0b15256 |
| `loop-model-curve-from-deck.md` | model's curve near lock through the deck's start with the deck's slope | superseded by `model-agreement-superposition.md` | b7ca700 |
| `loop-model-slope-reading-noise.md` | a 3 mV secant that moves `model_error_pct` at tt from 12.5 to 19.1 % | superseded by `model-agreement-superposition.md` | 0cf6e12 |
| `loop-model-step-same-vctrl.md` | model started at the deck's vctrl running away at slow | superseded by `model-agreement-superposition.md` | 2156245 |
| `loop-model-ring-curve-slow.md` | taps' quadratic 0.7 % fast at slow | superseded by `model-agreement-superposition.md` | 0c447f4 |
| `loop-model-step-same-frequency.md` | hand runs of the model from the same frequency | superseded by `model-agreement-superposition.md` | 2156245 |
| `loop-bench-cpu-fast.md` | loop bench CPU at fast and what was tried | superseded by `../ci/ci-time-priority-filler.md` and `../ci/ci-time-fast-corner-newton.md` | 3afc812 |
| `model-agreement-superposition.md` | `model_error_pct` by superposition of two transistor runs and two model runs from one start; the model's curve from the ring with the loop's loads | current | 8365b7a |
| `static-phase-error-reading.md` | how the static phase error is composed from the pump's balance and the path offset, and why not a direct mean | current | 577138c |
| `loop-tt-merged-selector.md` | loop bench at tt stopped: synchronisers outside reset loaded a two-hot code and the select clocks stopped; synchronisers now reset with the ranks | current | 2c26105 |

## model

| note | what it holds | status | written at |
|---|---|---|---|
| `model-vctrl-window.md` | ring model's window check held for two periods; filter current stops at the rails | current | e52fd65 |
| `icarus-model-limits.md` | Icarus constructs the model and testbench avoid; closed-form ring phase | current | e52fd65 |
| `model-ring-local-slope.md` | counted against local slope on the first ring; model bench reads the ring's own slope at lock | method current, table of the first ring | 73cb65b |
| `model-trim-code-range.md` | gain trim out of range on the first ring | superseded by the retuned ring (`../ring/ring-tuning.md`) | 73cb65b |

## logic

| note | what it holds | status | written at |
|---|---|---|---|
| `logic-write-after-reset.md` | register write lost while the reset synchroniser holds the registers | current | e52fd65 |
| `band-choice-fast-end.md` | band choice when the last trial and its neighbour lie on one side of the target; cases at 601, 605 and 595 MHz and at band 7 | current | 5db1b52 |
| `flow-openroad.md` | the logic through the stock OpenROAD flow at slow and fast: settings, slacks, route violations, area and power; the adder map that missed 5 ns | current | cfaba97 |

## ci

| note | what it holds | status | written at |
|---|---|---|---|
| `ci-time-walk-step.md` | CI at 58.7 minutes after the walks took a 10 ps step limit; where the CPU went, what to try | current | 9a28893 |
| `ci-time-priority-filler.md` | CI time attempts 2 to 5: selector as filler, sessions and niceness, pump legs; 37.1 minutes | current | 6a6dd26 |
| `ci-time-fast-corner-newton.md` | Newton iterations of the selector deck at fast, spread over the live selector | current | 0cf6e12 |
| `ci-time-longest-chain.md` | CI time attempt 1, which lengthened CI to 67.9 minutes | superseded by `ci-time-priority-filler.md` | 0cf6e12 |
| `ci-run-twice.md` | `.ci/run` that called `make check` twice | current | 4d5f20d |
| `ci-verdict-line.md` | `make check` reading the first two words of the verdict line | current to the Makefile | d1d1e19 |
| `signoff-cell-variants.md` | replica variants included by naming their files whole | current (two files now: the interpolator is drawn and the replica uses it) | d9d6cac |
| `signoff-lock-interp-limits.md` | second locked limits file copied into `signoff/` | current | f71e7bf |

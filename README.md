# kauri-phase

kauri-phase is a 500 MHz multiphase clock PLL for one channel of a wide stacked-memory interface,
in SKY130 at 1.8 V. It multiplies a 50 MHz reference by 8, 10 or 12 in an eight-stage differential
ring and hands the channel a clock whose phase can be placed in any of 128 steps of the period. The
technique it carries over from the 1000Base-T synthesizer of "A Low Jitter and Low Power Frequency
Synthesizer Applied to 1000Base-T Ethernet" (section 3.3) is the resistor-string dynamic
interpolator, which splits each of the 16 ring intervals into eight steps of 15.6 ps. The divider is
clocked through a code-0 replica of the output path, so in lock clk_out at code 0 lines up with the
reference pin.

```
ref_in ─► refbuf ─┬─► pfd ─► chargepump ─► loopfilter ─► replicabias ─► ring ─────────┬─► phase[15:0]
(50 ohm)          │    ▲      ▲ icp[5:0]     ▲ preset                    8 delaycell   │
                  │    │ fb                                              16 bandbank   ├─► selector ─► clk_out
                  │    └── divider ◄── selector, code tied to 0 ◄────────16 phasebuf ──┘
                  │          ▲ 8, 10, 12        (scaled outbuf)
                  └─► logic (50 MHz): sequencer, band search, gain trim, lock detect,
                      registers, Gray phase counter ◄── fb count

selector = coarsemux 16:2 ─► interpolator ─► finemux 8:1 ─► outbuf
```

## Results

Every figure below comes from schematic netlists (no layout is extracted yet). The selector, the
select clocks, the fine mux and the loop bench changed in this landing, and their figures come from
`signoff sim` runs of the commit named in each row on this machine. The ring and model figures are
from the CI run of commit f7a742c, since neither block changed. Random jitter has not been
estimated yet.

| figure | limit | tt | slow | fast | bench, run |
|---|---|---|---|---|---|
| lowest band-edge frequency, 0.3 VDD tap (MHz) | at most 400 | 222.6 | 172.6 | 322.2 | ring, CI f7a742c |
| highest band-edge frequency, 0.7 VDD tap (MHz) | at least 600 | 797.9 | 624.6 | 1107.7 | ring, CI f7a742c |
| smallest overlap of adjacent bands (%) | at least 3 | 21.8 | 11.6 | 28.2 | ring, CI f7a742c |
| band hold from -40 C to 125 C (margin, %) | at least 0 | 12.5 | 2.2 | 5.7 | ring, CI f7a742c |
| latched-state starts that oscillate | 2 | 2 | 2 | 2 | ring, CI f7a742c |
| pump code chosen at ratios 8, 10 and 12 | 16 to 63 | 26, 30, 32 | 37, 32, 43 | 24, 25, 25 | model, CI f7a742c |
| loop bandwidth, lowest and highest ratio (MHz) | 2 to 4 | 2.86 to 2.95 | 2.51 to 2.75 | 3.04 to 3.06 | model, CI f7a742c |
| phase margin, worst ratio (deg) | at least 55 | 62.1 | 62.4 | 60.9 | model, CI f7a742c |
| lock time from reset, worst ratio (us) | at most 30 | 26.0 | 26.0 | 24.6 | model, CI f7a742c |
| locked on transistors | 1 | 1 | 1 | 1 | loop, 8365b7a |
| static phase error, pump balance plus path offset (ps) | at most 150 | 1.7 | 7.5 | 8.3 | loop, 8365b7a |
| reference spur (dBc) | at most -32 | -44.3 | -43.5 | -47.0 | loop, 8365b7a |
| supply power in lock at 500 MHz (mW) | at most 18 (tt) | 16.66 | 14.75 | 19.04 | loop, 8365b7a |
| model against transistors, phase step by superposition (%) | at most 20 | 7.3 | 6.2 | 6.9 | loop, 8365b7a |
| monotonic codes at 500 MHz, both walks | 128 | | 128 | 128 | selector, 0e21250 |
| smallest and largest step, both walks (ps) | 7.8 to 23.4 | | 8.66 to **23.74** | 8.08 to 22.49 | selector, 0e21250 |
| largest edge move while stepping (ps) | at most 23.4 | | **23.74** | 22.49 | selector, 0e21250 |
| shortest output pulse while stepping (ps) | at least 800 | | 951 | 938 | selector, 0e21250 |
| clk_out starts after reset from all select lines low | 1 | | 1 | 1 | selector, 0e21250 |

The loop figures were run before the fine mux and the select clocks of this landing were merged,
so the power at tt will move. The live selector's fine mux draws 0.4 mW more at tt than before and
the replica path carries the same fine mux, so we expect about 17.5 mW at tt, which the CI run of
this landing measures. The tt corner of the merged selector and its eight mismatch samples were
not run before the landing. On the fine path alone (commit b862307, old select clocks) every one of
the eight samples held 128 monotonic codes with steps from 9.87 to 22.79 ps, and the merged
selector at slow misses `step_max` and `select_edge_move` by 0.34 ps on a down step at the
string's first step (note `doc/notes/selector/select-edge-move-merged.md`).

The select window rows are judged by bench `window` at 600 MHz at slow and at 400 MHz at fast,
with walks across every interval boundary up and down. With the new select clocks and the old fine
path (commit 245fd51) the shortest pulse was 46.5 % and 44.4 % of the period, the edge move 0.64
and 1.45 steps, and the boundary steps 1.18 to 1.45 steps at fast but -0.17 to 0.64 steps at slow,
because the string spans about 0.96 of an interval at 600 MHz and slow
(`window_600_slow_step_min` stays pending, note `doc/notes/selector/select-window-boundary-steps.md`).
The cold run at ss, 1.71 V and -40 C is in note `doc/notes/selector/select-window-cold.md`. The
logic bench passes its 18 cases with no failure, flags the failed calibration and leaves no output
unknown after reset. Rows that are not met, with their best figures, and the parts not built yet
are listed in `signoff/pending`.

The loop bench first runs the model bench's block runs at its corner, which give the model's
parameter file, and takes band and pump code from the model's cold start at ratio 10, as the logic
chose them. A ring run with every load that the loop deck puts on the ring gives the model's curve
and Kvco near lock, and the settling run's behavioural oscillator takes the same slope. The
settling run has that oscillator and a behavioural divider around the transistor refbuf, PFD,
pump, filter and preset, and starts from a 1 ns phase error. The transistor deck is run twice side
by side, started in lock from one vctrl, one run with the reference edges 200 ps later from cycle 1
on and one without. Spur, power and path offset are read from the run without the step. The model
runs the same pair from the transistor runs' state at cycle 0, and `model_error_pct` is the largest
per-cycle difference of the two differenced responses over ten cycles, as a share of the step
(note `doc/notes/loop/model-agreement-superposition.md`). The static phase error is the pump's
charge balance plus the path offset from the pin to clk_out (note
`doc/notes/loop/static-phase-error-reading.md`).

The selector bench tunes the ring to 500 MHz, powers the selector up with every select line low,
resets it and walks the code through every code and the wrap, one code an output cycle, up in one
run and down in another, each from its own reset and the same tuned ring state. Steps and
monotonic codes are read from both walks. A mismatch sample walks up once. The coarse rank is
clocked from phase k-1 through a flat clock pick and two replica stages, with a true and a
complement flop for every select line (note `doc/notes/selector/select-window-timing.md`). Each
tap reaches the fine-mux bus through its receiver, a two-inverter sharpener and a wide, short
tri-state (note `doc/notes/selector/selector-step-min-attempt-3.md`).

CPU time of each bench (seconds, `cpu_s` as each bench prints it, `signoff sim` runs on this
machine beside other work):

| bench | tt | slow | fast | each tt mismatch sample |
|---|---|---|---|---|
| loop (8365b7a) | 1517 | 1527 | 4194 | |
| selector (0e21250; tt from b862307) | 850 | 797 | 1159 | 449 to 544 |
| window (245fd51) | | 280 | 517 | |
| ring (d675220) | 217 | | | |
| logic (no corners) | 8 | | | |

The loop bench at fast is the longest chain of CI, with two transistor runs of about 30 CPU
minutes each. CI took 37.1 minutes for commit f7a742c, and this landing adds about 60 CPU minutes,
which may take it past the 45 minutes that CI is held to here. No whole CI run of this landing
had finished when this was written (row `loop-bench-cpu` in the pending list). The front-end bench is not run by sign-off, since no row reads it.

The tuning plot comes from the model bench's block runs at tt and the lock transient from the
settling run of the loop bench at tt, both `signoff sim` runs on the schematic of commit 4d5f20d.
They were not redrawn for this landing.


![Ring tuning at tt](doc/plots/ring_tuning_tt.png)
![Lock transient at tt](doc/plots/lock_transient_tt.png)


## Commands

| command | what it does |
|---|---|
| `make sim` | the model bench at typical (`signoff sim signoff/pll.toml model --corner tt`): blocks on transistors, the fitted model's cold starts at ratios 8, 10 and 12 with the logic, and the loop's bandwidth, margin and lock time. It prints the rows as `signoff sim` prints them and exits with its status |
| `make sim-loop` | the typical closed loop on transistors (`signoff sim signoff/pll.toml loop --corner tt`), printing its figures |
| `make check` | installs the Python packages, runs the tests, runs `signoff run` on every configuration in `signoff/`, prints each bench run's CPU time and `signoff/pending`, and fails when a test fails or a `signoff run` exits non-zero |
| `make plots` | redraws the PNG plots in `doc/plots/` from the latest model and loop bench runs at typical |
| `make rtl` | synthesises the logic for sky130hd at tt into `build/rtl/` and prints its cell count |

The project needs ngspice 45, Python 3.11 with the packages in `requirements.txt`, the SKY130A kit
under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff` runs the benches
at the typical, slow and fast corners and holds every figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, the list of rows not met yet and of parts not built yet.

## Layout of the project

| folder | contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a leaf block, and the levels above (`ring`, `selector`, `pll`) |
| `rtl/` | the control logic in SystemVerilog, with its synthesis script |
| `model/` | real-number SystemVerilog models of the analog blocks, and the model bench's run top |
| `tb/` | the logic's self-checking testbench, run by the logic bench |
| `benches/` | bench scripts run by `signoff`, the behavioural loop deck and the measurement code |
| `signoff/` | the sign-off configuration, the specification's limits (copies of the locked files, never edited) and the pending list |
| `tests/` | pytest tests of the measurement code and the interpolator generator; `tests/cases/` holds the inputs they write and `tests/faults/` the planted-fault patches |
| `doc/` | design review table, design notes and plots |

The logic and its bench are in place (`rtl/README.md`, `model/README.md`), and so are the
real-number models, which the logic bench runs on the plan's design values and the model bench fits
to the blocks at each corner. The jitter budget, the flow and the layout are not built yet. They
stand in `signoff/pending` under keys without a colon.

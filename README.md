# kauri-phase

kauri-phase is a 500 MHz multiphase clock PLL for one channel of a wide stacked-memory interface,
in SKY130 at 1.8 V. It multiplies a 50 MHz reference by 8, 10 or 12 in an eight-stage differential
ring and hands the channel a clock whose phase can be placed in any of 128 steps of the period. The
technique it carries over from the 1000Base-T synthesizer of "A Low Jitter and Low Power Frequency
Synthesizer Applied to 1000Base-T Ethernet" (section 3.3) is the resistor-string dynamic
interpolator, which splits each of the 16 ring intervals into eight steps of 15.6 ps. The divider is
clocked through a code-0 replica of the output path, so in lock clk_out at code 0 lines up with the
reference pin. The interpolator and the fine mux are drawn in Magic from the kit's device
generators and simulated from their extracted layout; every other block is a schematic.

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

Every figure below was printed by `signoff run` in one run of `.ci/run` on a clean clone of
commit c1fd644 on this machine, with HOME an empty folder (`make check` 2543 s, exit 0). The
interpolator and the fine mux come from their extracted layout (capacitance only) in every bench,
and the other blocks from their schematics. `signoff/pll.toml` ended SIGNOFF OPEN with every
failure on `signoff/pending`, and `signoff/interp.toml` SIGNOFF PASS. The rows that were there
before read as in the CI run of commit e75db6e. Random jitter has not been estimated yet.

| figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| lowest band-edge frequency, 0.3 VDD tap (MHz) | at most 400 | 222.6 | 172.6 | 322.2 | ring |
| highest band-edge frequency, 0.7 VDD tap (MHz) | at least 600 | 797.9 | 624.6 | 1107.7 | ring |
| smallest overlap of adjacent bands (%) | at least 3 | 21.8 | 11.6 | 28.2 | ring |
| band hold from -40 C to 125 C (margin, %) | at least 0 | 12.5 | 2.2 | 5.7 | ring |
| latched-state starts that oscillate | 2 | 2 | 2 | 2 | ring |
| loop bandwidth, lowest and highest ratio (MHz) | 2 to 4 | 2.86 to 2.95 | 2.51 to 2.75 | 3.04 to 3.06 | model |
| phase margin, worst ratio (deg) | at least 55 | 62.1 | 62.4 | 60.9 | model |
| lock time from reset, worst ratio (us) | at most 30 | 26.0 | 26.0 | 24.6 | model |
| locked on transistors | 1 | 1 | 1 | 1 | loop |
| static phase error, pump balance plus path offset (ps) | at most 150 | 52.9 | 66.8 | 52.8 | loop |
| reference spur (dBc) | at most -32 | -42.2 | -43.4 | -44.8 | loop |
| supply power in lock at 500 MHz (mW) | at most 18 (tt) | 18.27 (missed) | 16.23 | 20.82 | loop |
| model against transistors, phase step by superposition (%) | at most 20 | 7.3 | 4.8 | 7.7 | loop |
| monotonic codes at 500 MHz, both walks | 128 | 128 | 128 | 128 | selector |
| smallest and largest step, both walks (ps) | 7.8 to 23.4 | 11.55 to 19.99 | 8.52 to 22.10 | 9.80 to 21.65 | selector |
| largest edge move while stepping (ps) | at most 23.4 | 19.99 | 22.10 | 21.65 | selector |
| shortest output pulse while stepping (ps) | at least 800 | 970 | 932 | 945 | selector |
| clk_out starts after reset from all select lines low | 1 | 1 | 1 | 1 | selector |
| live selector power (mW) | | 8.77 | 8.20 | 9.48 | selector |
| clk_out duty cycle over cycles that hold one code, 500 MHz (%) | 45 to 55 | 48.78 to 48.83 | 51.90 to 52.04 | 47.41 to 47.54 | selector |
| pulse at a code change against the old code's, less its nominal move (steps) | at most 1 | 0.28 | 0.45 | 0.38 | selector |
| shortest pulse, 600 MHz slow and 400 MHz fast (% of period) | at least 40 | | 39.3 (missed) | 46.8 | window |
| largest edge move at a boundary (nominal steps) | at most 1.5 | | 0.94 | 1.12 | window |
| boundary steps (nominal steps) | 0.5 to 1.5 | | 0.01 (missed) to 0.94 | 0.83 to 1.12 | window |
| clk_out duty cycle, 600 MHz slow and 400 MHz fast (%) | 45 to 55 | | 53.00 to 53.33 | 47.00 to 47.09 | window |
| pulse at a code change, 600 MHz slow and 400 MHz fast (steps) | at most 1 | | 1.09 (missed) | 0.23 | window |
| fine steps of the drawn cells alone, largest error (ps) | at most 7.8 | 1.97 | 4.51 | 2.51 | drawn |

On the eight mismatch samples at tt every code is monotonic. The smallest steps of samples 8 and 6
are 7.11 and 7.66 ps and the largest steps of samples 2 and 4 are 24.72 and 23.70 ps, and the other
samples hold 8.23 to 10.83 ps and 21.31 to 22.48 ps, so `step_min_mismatch` and
`step_max_mismatch` stand pending with their attempts recorded. The logic bench passes its 18
cases with no failure, flags the failed calibration and leaves no output unknown after reset. Rows
that are not met, with their best figures, and the parts not built yet are listed in
`signoff/pending`.

The drawn cells moved three rows against the schematic cells of the CI run of commit b838461
(note `doc/notes/layout/drawn-string-span.md`). C2, set to 864 fF so that the extracted string's
span fits the interval at 500 MHz and tt, makes the span about a whole interval at 600 MHz and
slow, where the boundary step falls to 0.01 steps and the shortest pulse to 39.3 %. The drawn
wiring and the larger C2 take the loop's power at tt from 17.43 to 18.27 mW. No repair was tried
on these two rows yet. The static phase error grew from 2 to 6 ps to about 53 ps, because the
replica path's string was not drawn and did not carry the live string's wiring. The replica path
now carries the drawn interpolator itself, which brings the static phase error back to 1.0 and 7.4
ps at tt and slow and takes the power at tt to 21.03 mW (loop bench, `signoff sim` of commit
0c6ccd2, extracted cells; fast not run). The project's row `replica_tracking` holds clk_out at code
0 within 20 ps of clk_replica. It read 6.8 ps at tt and 25.7 ps at slow, all of it in the
replica's scaled output buffer. With the live output stages built from the replica's units and
gate loads in place of its MIMs it reads 1.3 ps at slow, where the static phase error is 20.6 ps
(loop bench, `signoff sim` of commit 27f9183, extracted cells; tt and fast not rerun; note
`doc/notes/loop/replica-drawn-string.md`).

### Power by block

The loop bench reads each block group's supply current through a 0 V source of its own, over the
same ten reference cycles of the transistor run without the step as `power_mw`. The groups must
add up to the whole supply within 1 %, or the bench fails. The figures below come from
`LOOP_BENCH_PROCESSES=2 signoff sim signoff/pll.toml loop --corner tt --samples 0 -j 2 --out
build/loop-tt` on commit 0c6ccd2, with the interpolator and the fine mux extracted and the other
blocks from their schematics.

| group | blocks | figure | tt (mW) |
|---|---|---|---|
| ring | eight delay cells, replica bias, 16 band banks | `power_ring_mw` | 3.80 |
| phase buffers | 16 phase buffers | `power_phasebuf_mw` | 2.33 |
| live selector | coarse mux with its select ranks, interpolator, fine mux, output buffer into 200 fF | `power_selector_mw` | 8.84 |
| replica path | fixed coarse mux, interpolator, fine mux at code 0, scaled output buffer and its load | `power_replica_mw` | 5.83 |
| front end | refbuf, PFD, pump, loop filter, preset | `power_frontend_mw` | 0.11 |
| divider | divider | `power_divider_mw` | 0.12 |
| all groups | | `power_blocks_sum_mw` | 21.03 |
| whole supply | | `power_mw` | 21.03 |

The replica path costs two thirds of the live selector, since it carries the same string with
both pre-buffers and both end capacitors. The gate ties of the code and select lines stay on the
main supply node and draw next to nothing, so the groups and the whole supply agree within 0.2 uW
at tt.

The window bench at ss, 1.71 V and -40 C (`signoff sim` of commit b838461 outside CI, schematic,
note `doc/notes/selector/select-window-cold.md`) meets the shortest pulse at 400 and 600 MHz, but there
the string spans about 0.77 of an interval and the boundary steps read 1.6 to 2.5 nominal steps.
That point is one of the crossings of the specification's ranges, which are not built yet, and
it stands in `signoff/pending`. It was not rerun on the present drawn cells; the string that was
not kept read 1.77 to 2.61 steps there (same note).

### Interpolator string against its equations

R1 to R8 start from equations (1) to (3) of section 3.3 of "A Low Jitter and Low Power Frequency
Synthesizer Applied to 1000Base-T Ethernet", with a 15.625 ps step, a tap slope of 5.1 V/ns, a tap
load of 20 fF, C1 at 750 fF and a current in R8 of 2.35 tap loads (V = 79.7 mV, branch currents
from 954 down to 240 uA). The committed values come from `analog/interpolator_gen.py`, which scales
the equations' resistors by 1.5 and by the factors fitted on the extracted cells at 500 MHz and tt
(`analog/interpolator_fit.json`). A test reads the committed netlist against that file.

| element | equations (1) to (3) | committed | reason for the change |
|---|---|---|---|
| R1 | 83.6 ohm | 85.1 ohm | the string at 1.5 times the equations' resistance, so that the ends keep their edge against it, and the fit's first step 2 ps long for the late first edge after a coarse change |
| R2 to R6 | 93.6, 106.3, 123.0, 146.0, 179.6 ohm | 84.1, 99.0, 121.9, 165.5, 259.6 ohm | the fit on the extracted cells, where every tap carries about 8 fF of drawn wiring |
| R7 | 233.2 ohm | 593.5 ohm | as R2 to R6. The equations make every resistor larger than the one before, and the fit does not |
| R8 | 332.4 ohm | 360.0 ohm | as R2 to R6 |
| C1 | chosen | 750 fF | slower ends at the fast corner, after the last pre-buffer stage was widened |
| C2 | 1004 fF | 864 fF (704 fF MIM and eight receiver copies) | set on the fit deck of the extracted cells so that the span fits the interval at 500 MHz and tt. Its surplus over C1 is a fixed delay of the lagging end, which costs the 600 MHz slow window (note `doc/notes/layout/drawn-string-span.md`) |

The datasheet, which is to list these with every other change from the published design, is not
built yet and stands in `signoff/pending`.

### Drawn cells

The interpolator and the fine mux are drawn by `layout/interpolator.tcl` and `layout/finemux.tcl`
from the kit's device generators and signed off by `signoff/interp.toml` (CI run of commit
e75db6e: SIGNOFF PASS).

| cell | size (um) | area_um2 | wiring_fF | DRC | LVS |
|---|---|---|---|---|---|
| interpolator | 82.1 x 29.5 | 2418.4 | 292.1 | 0 errors (KLayout deck and Magic) | match |
| finemux | 52.9 x 12.1 | 640.1 | 194.7 | 0 errors (KLayout deck and Magic) | match |

The string is one row of 42 res_high_po strips (w 1.41 um) in eight slots of five, one slot a
resistor, with the unused places and one strip at each end as dummies tied to the substrate ring.
Every tap runs on an identical metal2 wire to its port on the top edge (9.45 um pitch), and each
carries about 8 fF of wiring. C1 (750 fF) and the leading pre-buffer sit under tap 0's end, C2
(864 fF with the eight receiver copies) and the lagging pre-buffer under the far end. The fine
mux has eight identical slices at a 6.3 um pitch (receiver, sharpener, tri-state and enable
inverter), with tap and select inputs on the bottom edge on equal wires, and a metal3 bus fed to
the driver from its middle. The string was fitted on the extracted cells
(`analog/interpolator_gen.py --fit --extracted`), after the first extraction tilted the steps
(note `doc/notes/layout/drawn-string-span.md`). The drawn bench runs the extracted cells alone
with eight copies, each holding one fine code, fed one ring interval at 500 MHz through copies of
the coarse mux's output stage. No planted layout fault is built yet (note
`doc/notes/layout/layout-fault-not-built.md`).

![Interpolator layout](doc/plots/interpolator_layout.png)
![Fine mux layout](doc/plots/finemux_layout.png)

### Logic through the OpenROAD flow

The logic is taken through the kit's stock OpenROAD flow on sky130hd by the flow bench
(`flow/flow.py`, `make flow`), with refclk at 20 ns, fb at 5 ns, a 5 % derate and repair at the
slow and fast corners. Each corner is then timed alone on the routed block with its OpenRCX
parasitics. The figures below come from `make flow` of commit cfaba97 outside CI, from the routed
layout (note `doc/notes/logic/flow-openroad.md`). The power is the flow's vectorless estimate with
fb at 200 MHz. The bench took 373 s of wall time and 599 CPU seconds on two threads.

| figure | limit | slow | fast | reported |
|---|---|---|---|---|
| worst setup slack (ns) | at least 0 | 0.514 | 3.578 | 0.514 |
| worst hold slack (ns) | at least 0 | 0.259 | 0.141 | 0.141 |
| detailed-route violations | at most 0 | | | 0 |
| standard cells (count, um2) | | | | 2161, 16,877 |
| power (mW) | | 2.39 | 3.45 | |

### How the benches run

The loop bench first runs the model bench's block runs at its corner, which give the model's
parameter file, and takes band and pump code from the model's cold start at ratio 10, as the logic
chose them. A ring run with every load that the loop deck puts on the ring gives the model's curve
and Kvco near lock, and the settling run's behavioural oscillator takes the same slope. The
settling run has that oscillator and a behavioural divider around the transistor refbuf, PFD,
pump, filter and preset, and starts from a 1 ns phase error. The transistor deck is run twice side
by side, started in lock from one vctrl, one run with the reference edges 200 ps later from cycle 1
on and one without. It asserts rst_n for 2 ns at power-up, and the synchronisers, like the select
ranks, are cleared by it (note `doc/notes/loop/loop-tt-merged-selector.md`). Spur, power, power by
block, path offset and `live_minus_replica_ps` are read from the run without the step. The last is
the mean of each clk_out rise at code 0 less the clk_replica rise from the same ring edge. The
model runs the same pair from the transistor runs' state at cycle 0, and `model_error_pct` is the
largest per-cycle difference of the two differenced responses over ten cycles, as a share of the
step (note
`doc/notes/loop/model-agreement-superposition.md`). The static phase error is the pump's charge
balance plus the path offset from the pin to clk_out (note
`doc/notes/loop/static-phase-error-reading.md`).

The selector bench tunes the ring to 500 MHz, powers the selector up with every select line low
and the synchronisers holding code 127, resets it and walks the code through every code and the
wrap, one code an output cycle, up in one run and down in another, each from its own reset and the
same tuned ring state. Steps and monotonic codes are read from both walks. A mismatch sample walks
up once. The corner runs and the window bench also read clk_out's duty cycle over the cycles in
which no select line moves, and for each code change the pulse that the change falls in against
the old code's pulse of that polarity, less the change's nominal move, with each select line
carried to clk_out from the data it switches (note `doc/notes/selector/select-duty-pulse-change.md`).
The coarse rank is clocked from phase k-1 through a flat clock pick and two replica
stages, with a true and a complement flop for every select line (note
`doc/notes/selector/select-window-timing.md`). The string divides each interval between two
stiff pre-buffers into ends of nearly equal capacitance (750 and 810 fF on the schematic), so its
span follows the interval (note `doc/notes/selector/interpolator-span.md`). The drawn string needs
C2 at 864 fF, which costs the 600 MHz slow window (above). Each tap reaches the fine-mux bus
through its receiver, a two-inverter sharpener and a wide, short tri-state (note
`doc/notes/selector/selector-step-min-attempt-3.md`). The replica path carries the drawn
interpolator, so that its tap 0 has the live wiring.

CPU time of each bench in the CI run of commit c1fd644 (seconds, `cpu_s` as each bench prints it;
the flow and the logic have no corner):

| bench | tt | slow | fast | each tt mismatch sample |
|---|---|---|---|---|
| loop | 2152 | 1839 | 3981 | |
| selector | 1140 | 1027 | 1300 | 483 to 530 |
| window | | 300 | 496 | |
| ring | 285 | 183 | 266 | |
| model | 92 | 86 | 117 | |
| logic | 6 | | | |
| flow | 466 | | | |
| drawn (`interp.toml`) | 64 | 65 | 74 | |

`.ci/run` took 42.4 minutes of wall time for `make check`. Every bench ran beside the others on
the machine's eight cores, so each took more CPU time than in the CI run of commit e75db6e (the
loop at tt 2152 s against 1350 s, with the same netlists). The loop bench at fast, with two
transistor runs of about 27 CPU minutes each, is the longest chain. The front-end bench is not run
by sign-off, since no row reads it.

The tuning plot comes from the model bench's block runs at tt and the lock transient from the
settling run of the loop bench at tt, both from the CI run of commit b838461 on the schematic
cells (`make plots RUN="CI run of b838461"`); they were not redrawn on the drawn cells. The layout
plots come from `make layout-plots` on commit e75db6e's scripts.

![Ring tuning at tt](doc/plots/ring_tuning_tt.png)
![Lock transient at tt](doc/plots/lock_transient_tt.png)


## Commands

| command | what it does |
|---|---|
| `make sim` | draws the two layouts, then runs the model bench at typical (`signoff sim signoff/pll.toml model --corner tt`): blocks on transistors, the fitted model's cold starts at ratios 8, 10 and 12 with the logic, and the loop's bandwidth, margin and lock time. It prints the rows as `signoff sim` prints them and exits with its status |
| `make sim-loop` | draws the two layouts, then runs the typical closed loop on transistors (`signoff sim signoff/pll.toml loop --corner tt`), printing its figures |
| `make check` | installs the Python packages, runs the tests, draws the layouts, runs `signoff run` on every configuration in `signoff/`, prints each bench run's CPU time and `signoff/pending`, and fails when a test fails or a `signoff run` exits non-zero |
| `make plots RUN="..."` | redraws the PNG plots in `doc/plots/` from the latest model and loop bench runs at typical, with RUN, the run that made them, in their titles |
| `make rtl` | synthesises the logic for sky130hd at tt into `build/rtl/` and prints its cell count |
| `make layout` | draws the interpolator and the fine mux with Magic into `build/layout/` (.mag and .gds) |
| `make layout-plots` | draws both layouts and renders them into `doc/plots/` with KLayout |
| `make flow` | takes the logic through the stock OpenROAD flow into `build/flow/` and prints its worst setup and hold slack at slow and fast, the router's violations, area and power (`signoff sim signoff/pll.toml flow --out build/signoff/flow`) |

The project needs ngspice 45, Python 3.11 with the packages in `requirements.txt`, Magic, the
SKY130A kit under `$PDK_ROOT`, KLayout's Python module for the layout plots, and `signoff`, the sign-off command of this machine. `signoff` runs the benches
at the typical, slow and fast corners and holds every figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, the list of rows not met yet and of parts not built yet.

## Layout of the project

| folder | contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a leaf block, and the levels above (`ring`, `selector`, `pll`) |
| `layout/` | Magic scripts of the two drawn cells, the interpolator and the fine mux |
| `rtl/` | the control logic in SystemVerilog, with its synthesis script |
| `flow/` | the logic's OpenROAD flow: ORFS configuration, constraints, per-corner timing script and the flow bench |
| `model/` | real-number SystemVerilog models of the analog blocks, and the model bench's run top |
| `tb/` | the logic's self-checking testbench, run by the logic bench |
| `benches/` | bench scripts run by `signoff`, the behavioural loop deck and the measurement code |
| `signoff/` | the sign-off configurations (`pll.toml` for the whole IP, `interp.toml` for the drawn cells), the specification's limits (copies of the locked files, never edited) and the pending list |
| `tests/` | pytest tests of the measurement code and the interpolator generator; `tests/cases/` holds the inputs they write and `tests/faults/` the planted-fault patches |
| `doc/` | design review table, design notes and plots |

The logic and its bench are in place (`rtl/README.md`, `model/README.md`), and so are the
real-number models, which the logic bench runs on the plan's design values and the model bench fits
to the blocks at each corner. The two drawn cells are in place. The jitter budget, the
crossings, the second circuit fault and the layout fault are not built yet. They stand in
`signoff/pending` under keys without a colon.

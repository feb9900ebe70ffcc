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

The figures below come from `signoff sim signoff/pll.toml BENCH --corner C --samples 0` (the drawn
row from `signoff run signoff/interp.toml`) on the circuits and benches of commit 1f6b3ff, outside CI, one run of each bench at each corner on this
machine; the interpolator and the fine mux come from their extracted layout (capacitance only) in
every bench, and the other blocks from their schematics. The selector, window and drawn runs were made on
a copy with the same netlists before the ring and model benches' stand-ins for the select clocks
took their bias filter, which those runs do not use. The logic and flow figures are those of the
CI run of commit c1fd644, whose logic is unchanged. Random jitter has not been estimated yet.

| figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| lowest band-edge frequency, 0.3 VDD tap (MHz) | at most 400 | 222.7 | 172.8 | 322.5 | ring |
| highest band-edge frequency, 0.7 VDD tap (MHz) | at least 600 | 795.7 | 623.5 | 1105.4 | ring |
| smallest overlap of adjacent bands (%) | at least 3 | 21.3 | 11.1 | 27.7 | ring |
| band hold from -40 C to 125 C (margin, %) | at least 0 | 5.8 | 2.0 | 5.6 | ring |
| latched-state starts that oscillate | 2 | 2 | 2 | 2 | ring |
| loop bandwidth, lowest and highest ratio (MHz) | 2 to 4 | 2.86 to 2.95 | 2.51 to 2.75 | 3.04 to 3.06 | model |
| phase margin, worst ratio (deg) | at least 55 | 62.3 | 62.7 | 61.1 | model |
| lock time from reset, worst ratio (us) | at most 30 | 26.0 | 26.0 | 24.6 | model |
| locked on transistors | 1 | 1 | 1 | 1 | loop |
| static phase error, pump balance plus path offset (ps) | at most 150 | 5.75 | 12.09 | 1.92 | loop |
| clk_out at code 0 less clk_replica (ps) | within 20 | -3.79 | -8.57 | -5.82 | loop |
| reference spur (dBc) | at most -32 | -42.7 | -43.0 | -45.8 | loop |
| supply power in lock at 500 MHz (mW) | at most 18 (tt) | 17.64 | 15.59 | 20.16 | loop |
| model against transistors, phase step by superposition (%) | at most 20 | 5.3 | 5.6 | 4.9 | loop |
| monotonic codes at 500 MHz, both walks | 128 | 128 | 128 | 128 | selector |
| smallest and largest step, both walks (ps) | 7.8 to 23.4 | 13.20 to 22.91 | 8.32 to 20.67 | 12.29 to 22.81 | selector |
| largest edge move while stepping (ps) | at most 23.4 | 22.91 | 20.67 | 22.81 | selector |
| shortest output pulse while stepping (ps) | at least 800 | 978 | 935 | 958 | selector |
| clk_out starts after reset from all select lines low | 1 | 1 | 1 | 1 | selector |
| live selector power (mW) | | 7.06 | 6.53 | 7.75 | selector |
| clk_out duty cycle over cycles that hold one code, 500 MHz (%) | 45 to 55 | 49.07 to 49.15 | 51.80 to 51.94 | 47.93 to 47.99 | selector |
| pulse at a code change against the old code's, less its nominal move (steps) | at most 1 | 0.53 | 0.47 | 0.46 | selector |
| shortest pulse, 600 MHz slow and 400 MHz fast (% of period) | at least 40 | | 41.1 | 46.8 | window |
| largest edge move at a boundary (nominal steps) | at most 1.5 | | 1.35 | 1.39 | window |
| boundary steps (nominal steps) | 0.5 to 1.5 | | 0.60 to 1.35 | 1.27 to 1.39 | window |
| clk_out duty cycle, 600 MHz slow and 400 MHz fast (%) | 45 to 55 | | 52.96 to 53.27 | 47.89 to 47.96 | window |
| pulse at a code change, 600 MHz slow and 400 MHz fast (steps) | at most 1 | | 0.46 | 0.43 | window |
| fine steps of the drawn cells alone, largest error (ps) | at most 7.8 | 6.30 | 7.01 | 5.24 | drawn |

The static phase error figures hold for the loop bench's reference, a ramp from 0 to VDD in 200 ps
(160 ps from 10 to 90 %) behind 50 ohm into the 1 pF pin. The reference receiver trips below half
supply, so a slower edge makes refclk, and with it clk_out, lead the pin, most at the fast corner.
With 2 ns edges (10 to 90 %) the static phase error row fails at the fast corner. The project's
benches have not been run with slower edges, so no slowest passing edge is given, and the figures
are known to hold only for edges as fast as the bench's.

The mismatch samples at tt were not run on this string outside CI; their last figures, with their
attempts, stand in `signoff/pending` (`step_min_mismatch`, `step_max_mismatch`). The logic bench
passes its 18 cases with no failure, flags the failed calibration and leaves no output unknown
after reset. Rows that are not met, with their best figures, and the parts not built yet are listed
in `signoff/pending`.

The drawn cells had moved three rows against the schematic cells (note
`doc/notes/layout/drawn-string-span.md`): power at tt to 18.27 mW, and at 600 MHz and slow the
shortest pulse to 39.3 % and the smallest boundary step to 0.01 steps, with C2 at 864 fF. The
string's ends are now drawn alike, at 400 fF each behind the same pre-buffer, and R1 to R8 are
fitted on the extracted cells over the range's ends (note
`doc/notes/layout/interpolator-alike-ends.md`). The replica path carries the drawn interpolator
itself and an output buffer with gate dummies and a gate load, so that it tracks the live path
(note `doc/notes/loop/replica-drawn-string.md`). The select clocks run from a filtered copy of the
ring's bias, since their kicks on the ring's own bias lines moved its phases with the code (note
`doc/notes/selector/select-clock-bias-kick.md`), and the walks run at a 10 ps step limit (note
`doc/notes/selector/selector-walk-time-step.md`). Outside CI the window bench also read boundary
steps of 1.11 to 1.35 steps at 600 MHz and fast, 1.20 to 1.44 steps at 400 MHz and slow and 1.08
to 1.38 steps at 600 MHz and tt. At 400 MHz and tt one step reads 1.51 steps, the first from a
code held since reset, which stands in `signoff/pending` as `window-range-ends`. At ss,
1.71 V and -40 C it reads 1.88 to 2.40 and 1.99 to 2.21 steps at 600 and 400 MHz, and a duty cycle
of 43.5 % at 600 MHz. At that corner the selector at 500 MHz also fails the specification's step
row for the same cause, since the boundary steps exceed 23.4 ps and the steps into tap 7 sit at the
7.8 ps limit. The selector bench has not been run at that corner, so no figure is given. Both stand
in `signoff/pending` as `window-cold`.

### Power by block

The loop bench reads each block group's supply current through a 0 V source of its own, over the
same ten reference cycles of the transistor run without the step as `power_mw`. The groups must
add up to the whole supply within 1 %, or the bench fails. The figures below come from the loop
bench runs of the table above.

| group | blocks | figure | tt (mW) | slow (mW) | fast (mW) |
|---|---|---|---|---|---|
| ring | eight delay cells, replica bias, 16 band banks | `power_ring_mw` | 3.81 | 2.65 | 5.27 |
| phase buffers | 16 phase buffers | `power_phasebuf_mw` | 2.33 | 2.14 | 2.56 |
| live selector | coarse mux with its select ranks, interpolator, fine mux, output buffer into 200 fF | `power_selector_mw` | 7.15 | 6.61 | 7.81 |
| replica path | fixed coarse mux, interpolator, fine mux at code 0, scaled output buffer and its load | `power_replica_mw` | 4.12 | 3.98 | 4.28 |
| front end | refbuf, PFD, pump, loop filter, preset | `power_frontend_mw` | 0.11 | 0.10 | 0.12 |
| divider | divider | `power_divider_mw` | 0.12 | 0.11 | 0.13 |
| whole supply | | `power_mw` | 17.64 | 15.59 | 20.16 |

The replica path costs more than half the live selector, since it carries the same string with
both pre-buffers and both end capacitors. The 17 mW aim at tt is not reached.

### Interpolator string against its equations

R1 to R8 start from equations (1) to (3) of section 3.3 of "A Low Jitter and Low Power Frequency
Synthesizer Applied to 1000Base-T Ethernet", with a 15.625 ps step, a tap slope of 5.1 V/ns, a tap
load of 20 fF, C1 at 400 fF and a current in R8 of 2.35 tap loads (V = 79.7 mV, branch currents
from 954 down to 240 uA). The committed values come from `analog/interpolator_gen.py`, which scales
the equations' resistors by 1.5 and by the factors in `analog/interpolator_fit.json`: a fit on the
extracted cells at 500 MHz at tt, slow and fast, 600 MHz at slow and 400 MHz at fast, then set on
the drawn, window and selector benches (note `doc/notes/layout/interpolator-alike-ends.md`). A
test reads the committed netlist against that file.

| element | equations (1) to (3) | committed | reason for the change |
|---|---|---|---|
| R1 to R5 | 83.6, 93.6, 106.3, 123.0, 146.0 ohm | 82.6, 91.8, 106.7, 131.5, 187.3 ohm | the string at 1.5 times the equations' resistance, so that the ends keep their edge against it, then the fit on the extracted cells, where every tap carries about 30 fF (receiver, its Miller share and the drawn wire), so the middle taps are largely a delay line from the leading end |
| R6 | 179.6 ohm | 322.3 ohm | as R1 to R5 |
| R7 | 233.2 ohm | 1485.8 ohm | the string's own current makes the lagging end fall 0.14 to 0.26 of an interval early, so tap 7 sits next to the lagging end behind a large R7. The equations make every resistor larger than the one before, and the fit does not |
| R8 | 332.4 ohm | 678.1 ohm | as R7 |
| C1 | chosen | 400 fF | the ends drawn alike and lighter (last pre-buffer stage 10/25 n/p), for power |
| C2 | 654 fF | 400 fF, as C1 | the equations' surplus over C1 is a fixed delay of the lagging end, so the span would fit the interval at one frequency and corner only |

The datasheet, which is to list these with every other change from the published design, is not
built yet and stands in `signoff/pending`.

### Drawn cells

The interpolator and the fine mux are drawn by `layout/interpolator.tcl` and `layout/finemux.tcl`
from the kit's device generators and signed off by `signoff/interp.toml` (`signoff run
signoff/interp.toml` on the circuit of commit 7bc26d7: SIGNOFF PASS, the planted fault caught).

| cell | area_um2 | wiring_fF | DRC | LVS |
|---|---|---|---|---|
| interpolator | 2928.3 | 212.7 | 0 errors (KLayout deck and Magic) | match |
| finemux | 640.1 | 194.7 | 0 errors (KLayout deck and Magic) | match |

The string is one row of res_high_po strips (w 1.41 um) in eight slots of five, one slot a
resistor, with the unused places and one strip at each end as dummies tied to the substrate ring.
Every tap runs on an identical metal2 wire to its port on the top edge. The two ends are mirror
images about the middle of the string: each has the same three-stage pre-buffer (n/p widths 2/4,
4/10 and 10/25 um), the same 400 fF MIM and the same wiring, and the far end carries a copy of tap
0's receiver and a twin of its wire. The fine mux has eight identical slices at a 6.3 um pitch
(receiver, sharpener, tri-state and enable inverter), with tap and select inputs on the bottom edge
on equal wires, and a metal3 bus fed to the driver from its middle. The drawn bench runs the
extracted cells alone with eight copies, each holding one fine code, fed one ring interval at 500
MHz through copies of the coarse mux's output stage; its largest step error reads 6.30, 7.01 and
5.24 ps at tt, slow and fast. The planted layout fault `r6_folded` draws R6's units as folded
series halves, which LVS merges and passes, and it reads 9.82 ps at slow (note
`doc/notes/layout/layout-fault-folded-strip.md`).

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
`doc/notes/selector/select-window-timing.md`). The select clocks' replica stages run from a copy of
the ring's bias through a 30 ns filter, which the benches start at the ring's levels. The walks and
their tuning runs take a 10 ps step limit. The string divides each interval between two alike
pre-buffers into ends of equal capacitance, with its resistors fitted on the extracted cells (note
`doc/notes/layout/interpolator-alike-ends.md`). Each tap reaches the fine-mux bus through its
receiver, a two-inverter sharpener and a wide, short tri-state (note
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

`.ci/run` took 42.4 minutes of wall time for `make check` in that run. Every bench ran beside
the others on the machine's eight cores, so each took more CPU time than in the CI run of commit
e75db6e (the loop at tt 2152 s against 1350 s, with the same netlists). The loop bench at fast,
with two transistor runs of about 27 CPU minutes each, is the longest chain. Since that run the
walks take a 10 ps step limit (note `doc/notes/selector/selector-walk-time-step.md`), and `make
check` runs the two configurations side by side. In the CI run of commit 9a28893 that made
`make check` take 58.7 minutes, over the project's 45, with the selector walks at about twice
their former CPU (note `doc/notes/ci/ci-time-walk-step.md`). The front-end bench is not run by sign-off, since no row reads it.

The tuning plot comes from the model bench's block runs at tt and the lock transient from the
settling run of the loop bench at tt, both from the CI run of commit b838461 on the schematic
cells (`make plots RUN="CI run of b838461"`); they were not redrawn on the drawn cells. The layout
plots come from `make layout-plots` on commit 1f6b3ff's scripts.

![Ring tuning at tt](doc/plots/ring_tuning_tt.png)
![Lock transient at tt](doc/plots/lock_transient_tt.png)


## Pins

The IP is the analog top level `pll` of `analog/pll.spice` and the logic `pll_ctrl` of `rtl/`,
joined by the calibration and code lines that `rtl/README.md` lists. The figures under Results hold
with the pins driven and loaded as below, which is how the loop and selector benches drive and load
them.

| pin | dir | meaning | drive or load in the benches |
|---|---|---|---|
| ref_in | in | 50 MHz reference | 50 ohm source into the 1 pF pin, with the edge given under Results |
| rst_n | in | asynchronous reset, active low, released on refclk | |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register write, on refclk | |
| reg_rdata[7:0] | out | register readback | |
| phase_up, phase_dn | in | one phase step a refclk cycle while exactly one is high | |
| clk_out | out | selected clock | 200 fF |
| ph0 to ph15 | out | the 16 ring phases | 20 fF on each pin, all equal |
| lock, error | out | lock flag; band, trim, time-out or loss-of-lock error | |
| vdd, vss | supply | 1.8 V within 5 % | |

The 16 phase pins are the nodes that drive the live selector and the replica path, so their loads
must be equal. A pin loaded more than the others delays its phase, and because the string's middle
taps follow mostly the leading end, that skew lands mostly on the steps next to tap 7 of the
interval that the phase leads. With one pin carrying 20 fF more than the others the selector is
not monotonic at the slow corner, and the specification's step row fails. The project's benches
have not been run with unequal pin loads, so no figure is given.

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
to the blocks at each corner. The two drawn cells and the planted layout fault are in place. The
jitter bench, the jitter budget, the crossings, the second circuit fault and the datasheet are not
built yet. They stand in `signoff/pending`, the jitter bench under its row and the others under
keys without a colon.

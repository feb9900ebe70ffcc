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

All figures below come from schematic netlists (no layout is extracted yet) and were printed by
`signoff run signoff/pll.toml` in a run of `.ci/run` on a clean clone on this machine, from the
ring and selector benches. The loop bench's figures, from the ring on its replica bias, follow in
their own table. Random jitter has not been estimated yet.

| figure | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| lowest band-edge frequency, 0.3 VDD tap (MHz) | at most 400 | 177.9 | 130.0 | 272.3 | ring bench |
| highest band-edge frequency, 0.7 VDD tap (MHz) | at least 600 | 820.9 | 634.1 | 1110.9 | ring bench |
| smallest overlap of adjacent bands (%) | at least 3 | 99.2 | 88.5 | 98.7 | ring bench |
| band hold from -40 C to 125 C (margin, %) | at least 0 | 17.7 | 5.7 | 6.6 | ring bench |
| latched-state starts that oscillate | 2 | 2 | 2 | 2 | ring bench |
| monotonic codes at 500 MHz | 128 | 128 | 128 | 128 | selector bench |
| smallest and largest step (ps) | 7.8 to 23.4 | 9.87 to 18.57 | 9.43 to 18.00 | 7.55 to 21.20 | selector bench |
| largest edge move while stepping (ps) | at most 23.4 | 19.07 | 19.22 | 21.41 | selector bench |
| shortest output pulse while stepping (ps) | at least 800 | 905 | 917 | 883 | selector bench |
| clk_out starts after reset from all select lines low | 1 | 1 | 1 | 1 | selector bench |

The loop bench runs the loop twice, as the specification allows when one settled transistor run
would take over 30 minutes. It first runs the model bench's block runs at the corner, which give
the band tuning table and the real-number model's parameter file. Band and pump code come from that
table by the logic's rules, and a code outside 16 to 63 is reported as `trim_error` with `locked` at
0. The settling run has a behavioural oscillator and divider, fitted to the ring runs, around the
transistor refbuf, PFD, pump, filter and preset, and starts from a 1 ns phase error. The transistor
run is the whole deck. It finds the vctrl for 500 MHz on that deck, starts in lock, runs four
reference cycles with no step (spur, power and the path offset are read there), and then five more
after the reference edges move 200 ps later, which shows ten output edges a reference cycle and a
pump that corrects in the right sense. The static phase error adds the PFD offset at which the
transistor pump's net charge is zero to the offset between the pin-to-clk_out and refclk-to-fb
paths, both read from the transistor run.

The model is then run in step mode from the transistor run's first cycle (band, code, vctrl, C1 and
the first phase error) with the same step at the same cycle, and `model_error_pct` is the largest
per-cycle difference of the two phase errors as a share of the step. The per-cycle errors of both go
to `loop_cycles.txt` and `model_step.txt` in the run folder.

| loop bench figure | limit | tt | slow | fast |
|---|---|---|---|---|
| locked (both runs, code by the trim rule) | 1 | 1 | 1 | 1 |
| band, pump code | | 2, 30 | 0, 32 | 5, 24 |
| static phase error, pin to clk_out at code 0 (ps) | at most 150 | 0.5 | 7.2 | 17.1 |
| reference spur, over the cycles before the step (dBc) | at most -32 | -45.9 | -44.0 | -46.2 |
| supply power in lock at 500 MHz (mW) | at most 18 (tt) | 11.6 | 9.7 | 13.8 |
| settling from 1 ns to within 15 ps (us) | | 0.80 | 0.74 | 0.60 |
| model against transistors, step response (%) | at most 20 | 16.7 | 155.6 | 45.1 |
| model ring against the whole deck at the start (%) | | +0.10 | +0.70 | -0.20 |
| CPU time of the bench (min) | | 21.8 | 16.3 | 42.6 |

These figures come from `signoff sim signoff/pll.toml loop` at each corner. The model's ring is the
quadratic through its band's three taps, which misses the ring by up to 0.7 % between the taps, so
the model starts off its lock frequency at slow and fast and `model_error_pct` is not met there.
Rows that are not met, with their best figures, and the parts not built yet are listed in
`signoff/pending`.

The selector rows come from `signoff sim signoff/pll.toml selector` at tt and fast, and from the
same bench at slow run before the reset repair of the coarse mux's flops. That repair adds one
device to each reset flop, off outside reset, and the slow reset check was read from a short run
that has it. The bench tunes
the ring to 500 MHz, starts the selector with every select line low, resets it and walks the code
up through every code and the wrap and back down, one code an output cycle, on the whole live
selector. The selector draws 7.2 mW at tt. A corner costs 1340 CPU seconds at tt and 2290 at fast,
and each of the eight mismatch samples at tt walks up once for about 720 CPU seconds. On the
samples the steps spread by 2.7 to 5.4 ps (sigma), so the mismatch step rows are not met and stand
on the pending list with the fast corner's smallest step.

![Ring tuning at tt](doc/plots/ring_tuning_tt.png)
![Lock transient at tt](doc/plots/lock_transient_tt.png)


## Commands

| command | what it does |
|---|---|
| `make sim` | the model bench at typical (`signoff sim signoff/pll.toml model --corner tt`): blocks on transistors, the fitted model's cold starts at ratios 8, 10 and 12 with the logic, and the loop's bandwidth, margin and lock time; it prints the figures and fails unless every row is met |
| `make sim-loop` | the typical closed loop on transistors (`signoff sim signoff/pll.toml loop --corner tt`), printing its figures |
| `make check` | installs the Python packages, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make plots` | redraws the PNG plots in `doc/plots/` from the latest ring and loop runs at typical |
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
| `signoff/` | the sign-off configuration, the specification's limits (a copy that is never edited) and the pending list |
| `tests/` | pytest tests of the measurement code and the interpolator generator; `tests/cases/` holds the inputs they write |
| `doc/` | design review table, design notes and plots |

The logic and its bench are in place (`rtl/README.md`, `model/README.md`), and so are the
real-number models, which the logic bench runs on the plan's design values and the model bench fits
to the blocks at each corner. The jitter budget, the flow and the layout are not built yet. They
stand in `signoff/pending` under keys without a colon.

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

Every figure below comes from schematic netlists (no layout is extracted yet) and was printed by
`signoff run signoff/pll.toml` in one run of `.ci/run` on a clean clone of commit f7a742c on this
machine, with HOME an empty folder. Random jitter has not been estimated yet.

| figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| lowest band-edge frequency, 0.3 VDD tap (MHz) | at most 400 | 222.6 | 172.6 | 322.2 | ring |
| highest band-edge frequency, 0.7 VDD tap (MHz) | at least 600 | 797.9 | 624.6 | 1107.7 | ring |
| smallest overlap of adjacent bands (%) | at least 3 | 21.8 | 11.6 | 28.2 | ring |
| band hold from -40 C to 125 C (margin, %) | at least 0 | 12.5 | 2.2 | 5.7 | ring |
| latched-state starts that oscillate | 2 | 2 | 2 | 2 | ring |
| pump code chosen at ratios 8, 10 and 12 | 16 to 63 | 26, 30, 32 | 37, 32, 43 | 24, 25, 25 | model |
| loop bandwidth, lowest and highest ratio (MHz) | 2 to 4 | 2.86 to 2.95 | 2.51 to 2.75 | 3.04 to 3.06 | model |
| phase margin, worst ratio (deg) | at least 55 | 62.1 | 62.4 | 60.9 | model |
| lock time from reset, worst ratio (us) | at most 30 | 26.0 | 26.0 | 24.6 | model |
| locked on transistors | 1 | 1 | 1 | 1 | loop |
| static phase error, pin to clk_out at code 0 (ps) | at most 150 | 0.8 | 6.7 | 11.6 | loop |
| reference spur (dBc) | at most -32 | -45.3 | -46.1 | -50.3 | loop |
| supply power in lock at 500 MHz (mW) | at most 18 (tt) | 16.65 | 14.74 | 19.02 | loop |
| model against transistors, phase step (%) | at most 20 | 19.1 | 41.9 | 14.7 | loop |
| monotonic codes at 500 MHz | 128 | 128 | 128 | 128 | selector |
| smallest and largest step (ps) | 7.8 to 23.4 | 13.07 to 19.27 | 9.06 to 21.26 | 10.50 to 21.86 | selector |
| largest edge move while stepping (ps) | at most 23.4 | 22.2 | 23.0 | 21.9 | selector |
| shortest output pulse while stepping (ps) | at least 800 | 905 | 919 | 884 | selector |
| clk_out starts after reset from all select lines low | 1 | 1 | 1 | 1 | selector |

On the eight mismatch samples at tt every code is monotonic and the largest step is at most
22.90 ps (sample 5). The smallest steps of samples 1 to 8 are 11.91, 6.28, 10.69, 3.25, 10.59,
11.83, 8.89 and 10.82 ps, so samples 2 and 4 miss the 7.8 ps bound. The edge move at slow is the
row with the least margin, 0.4 ps inside its bound, and `model_agreement` at tt holds by 0.9
points. The logic bench passes its 14 cases with no
failure, flags the failed calibration and leaves no output unknown after reset. Rows that are not
met (`model_agreement` at slow and `step_min_mismatch`), with their best figures, and the parts
not built yet are listed in `signoff/pending`. Sign-off ended SIGNOFF OPEN with 26 of 32 spec items
passed, every failing item on that list, and both planted faults caught.

The loop bench first runs the model bench's block runs at its corner, which give the model's
parameter file, and takes band and pump code from the model's cold start at ratio 10, as the logic
chose them. The settling run has a behavioural oscillator and divider around the transistor refbuf,
PFD, pump, filter and preset, and starts from a 1 ns phase error. The transistor run is the whole
deck. It finds the vctrl for 500 MHz on that deck, starts in lock, runs four reference cycles with
no step (spur, power and the path offset are read there), and then five more after the reference
edges move 200 ps later. The model is then run from the transistor run's first cycle with the same
step, with its band curve near lock passing through the deck's starting frequency with the deck's
own slope, and `model_error_pct` is the largest per-cycle difference of the two phase errors as a
share of the step. The transistor run starts within 0.03 % of 500 MHz at every corner, and the
model's curve through the band's three taps would have started it 0.12, 0.87 and -0.27 % off. The
deck's slope comes from two readings only 3 mV apart at tt, and a 0.006 % change of the second
reading between two CI runs of the same circuit moved it by 3.5 % and `model_error_pct` at tt from
12.5 to 19.1 %, so that figure holds its row by less than the bench repeats to (note
`loop-model-slope-reading-noise.md`). The charge pump's unit devices are one device a leg with
`m`, the same circuit in 77 devices instead of 200.

The selector bench tunes the ring to 500 MHz, starts the selector with every select line low,
resets it and walks the code through every code and the wrap, one code an output cycle, on the
whole live selector: up in one run and down in another, side by side from the same reset. A
mismatch sample walks up once. The string's fit aims each interval's first step 4 ps longer than
the rest, since the first edge after a coarse step comes 3 to 5 ps late. The replica path that
clocks the divider keeps the string's leading end and drops its lagging end's drive, which a
tap-0 edge never waits for. The live selector draws 7.2 mW at tt.

CPU time of each bench in that run (seconds, `cpu_s` as each bench prints it):

| bench | tt | slow | fast | each tt mismatch sample |
|---|---|---|---|---|
| loop | 929 | 781 | 2161 | |
| selector | 1231 | 1140 | 2179 | 635 to 707 |
| ring | 375 | 229 | 341 | |
| model | 159 | 150 | 213 | |
| logic | 12 (no corners) | | | |

`make check` took 2223 s (37.1 minutes) of wall time in that run: 2083 s for the rows and 127 s
for the two planted faults, 254.8 CPU minutes over 21 bench runs. The longest single run is the
loop's transistor run at fast, 31.5 CPU minutes, and it sets the length of CI: the loop bench at
fast ran from 1.4 to 34.7 minutes into sign-off, while the selector's walks and samples, at the
lowest priority, filled the other cores (notes `ci-time-priority-filler.md` and
`ci-time-fast-corner-newton.md`). A two-core machine would need more than two hours for the same
CPU time. The front-end bench is not run by sign-off, since no row reads it.

The tuning plot comes from the model bench's block runs at tt and the lock transient from the
settling run of the loop bench at tt, both `signoff sim` runs on the schematic of commit 4d5f20d.
They were not redrawn for this commit: the ring is unchanged, and the settling run's oscillator is
fitted to the whole deck, whose replica path has changed since.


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
| `signoff/` | the sign-off configuration, the specification's limits (a copy that is never edited) and the pending list |
| `tests/` | pytest tests of the measurement code and the interpolator generator; `tests/cases/` holds the inputs they write |
| `doc/` | design review table, design notes and plots |

The logic and its bench are in place (`rtl/README.md`, `model/README.md`), and so are the
real-number models, which the logic bench runs on the plan's design values and the model bench fits
to the blocks at each corner. The jitter budget, the flow and the layout are not built yet. They
stand in `signoff/pending` under keys without a colon.

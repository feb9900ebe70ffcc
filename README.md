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

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make sim` | the typical closed loop (`signoff sim signoff/pll.toml loop --corner tt`), printing its figures |
| `make check` | installs the Python packages, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make plots` | redraws the PNG plots in `doc/plots/` from the latest ring and loop runs at typical |

The project needs ngspice 45, Python 3.11 with the packages in `requirements.txt`, the SKY130A kit
under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff` runs the benches
at the typical, slow and fast corners and holds every figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, the list of rows not met yet and of parts not built yet.

## Layout of the project

| folder | contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a leaf block, and the levels above (`ring`, `selector`, `pll`) |
| `benches/` | bench scripts run by `signoff`, the behavioural loop deck and the measurement code |
| `signoff/` | the sign-off configuration, the specification's limits (a copy that is never edited) and the pending list |
| `tests/` | pytest tests of the measurement code and the interpolator generator; `tests/cases/` holds the inputs they write |
| `doc/` | design review table, design notes and plots |

The model, the logic, the jitter budget, the flow and the layout are not built yet. They stand in
`signoff/pending` under keys without a colon.

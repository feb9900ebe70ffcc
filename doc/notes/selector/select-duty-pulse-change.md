# Duty cycle and the pulse at a code change

The shortest-pulse rows (`no_runt` and the window's `min_pulse` rows) take the shortest high or
low time of clk_out over a whole walk. At the window ends that is mostly clk_out's steady duty
cycle or a pulse that the walk's own seven-step jumps shorten by design, so a pulse cut by the
select timing could hide behind either. The selector and window benches now print two figures of
their own for this, each with rows in `signoff/pll.toml`.

## Duty cycle

Every whole output cycle, rise to rise, in which no select line moves gives its high time over its
period. The benches print the smallest and largest over both walks (`duty_min_pct` and
`duty_max_pct` at 500 MHz, `window_duty_min_pct` and `window_duty_max_pct` at the window ends), and
the rows hold them to 45 to 55 %. Both walks change code every output cycle, so the steady cycles
are those of code 0, three to five a walk, before the first change and after the last.

## Pulse change

For each code change we take the pulse of clk_out that the change falls in, compare it with the
old code's pulse of the same polarity, and take off the change's nominal move: the code difference
times T/128 with its sign, so a jump from tap 0 to tap 7 is seven steps. The old code's pulse is
the same-polarity pulse one cycle earlier when no change falls in it, as for the first change of
each walk. After that every low pulse holds a change, so the old code's low pulse is taken as one
period less its high pulse just before the change. A select that moves while every phase in use is
low lands in the low pulse, and its reading is the error of the new code's rising edge, that is the
step's own error, or the span error for a jump. A select that cuts a pulse reads the size of the
cut. `pulse_change_max_steps` (and `window_pulse_change_max_steps`) is the largest magnitude over
both walks, in nominal steps.

The select lines move at the muxes, some hundreds of picoseconds before their effect reaches
clk_out. Each crossing of a select line is therefore carried to clk_out at the same share of a pulse
as it holds of the pulse of the data that the line switches. A fine line is taken against its own
slice's sharpened tap (`sharpbar`, the tri-state's data, inverted against clk_out), and a coarse
line against the leading phase of the interval that the ranks held before it (ph0 moved by whole
intervals, as only ph0 is saved). Taken against the fine mux's output instead, the fine lines
landed on clk_out's fall at 600 MHz and slow, because they move while the old tap's edge is still
on its way through the tri-state and the bus.

The bound is one nominal step (15.6 ps at 500 MHz, 13.0 ps at 600 MHz, 19.5 ps at 400 MHz). A
select in its window reads its step's own error, which the step rows hold to half a step on a single
step, and the window's boundary-step rows (0.5 to 1.5 steps) hold a jump's span error to about half
a step as well. A cut by the select timing moves an edge by many steps. One step leaves half a step
over what the step rows allow.

## Runs

Commit fbb804b on this machine, interpolator and fine mux from their extracted layout (capacitance
only), the other blocks from their schematics, one bench at a time:

    signoff sim signoff/pll.toml window --corner slow --samples 0 --out build/w-slow
    signoff sim signoff/pll.toml window --corner fast --samples 0 --out build/w-fast
    signoff sim signoff/pll.toml selector --corner tt --samples 0 --out build/s-tt

| run | duty cycle (%) | pulse change (steps) | changes, all in the low pulse, lines at | CPU (s) |
|---|---|---|---|---|
| selector, 500 MHz, tt | 48.78 to 48.83 | 0.28 | 256, 0.20 to 0.59 of it | 1316 |
| window, 600 MHz, slow | 53.00 to 53.33 | 1.09 (missed) | 64, 0.21 to 0.85 of it | 356 |
| window, 400 MHz, fast | 47.00 to 47.09 | 0.23 | 64, 0.17 to 0.41 of it | 660 |

Every other figure of these runs is as in the CI run of commit e75db6e. At tt and fast every
reading is the step's own error: the tt figure equals `step_deviation_ps` (4.36 ps). At slow the
readings are the span of about a whole interval that the drawn string has at 600 MHz (pending
`window_600_slow_step_min`, note `../layout/drawn-string-span.md`), read once more at each change.

| slow, 600 MHz | readings (steps) |
|---|---|
| jumps up (0 to 7 and so on) | +0.76 to +1.09 |
| boundary steps up | -0.98 to -0.78 |
| jumps down | -1.01 to -0.45 |
| boundary steps down | +0.47 to +0.99 |

The largest reading is the first change of the up walk. The jump's own error there is 0.19 steps,
and code 0's last high pulse before it is 871.4 ps against 883 ps on the steady cycles, so the low
pulse that holds the change starts 0.9 step early. The down walk's first change shows the same
short high pulse (0.93 steps in all). The select lines of these changes are carried to the low
pulse, after that fall, so something earlier in the cycle moves it; the cause was not probed.
Without the first changes the figure would still read 1.01 steps, from the down jump 127 to 120.
`window_600_slow_pulse_change` stands in `signoff/pending`.

The duty figure holds code 0 alone. The high time of the codes that the walks hold for one cycle,
over the ring period, spans 48.5 to 49.2 % at tt, 52.3 to 54.8 % at slow and 46.8 to 47.5 % at fast.
Those cycles each hold a change, so they are outside the figure, but at slow the high time moves by
up to 2.5 % of the period with the code, against 0.3 % between code 0's steady cycles.

`select_edge_move` and `window_edge_move` read the same moves as `step_max` and
`window_step_max` on these walks. Their rows and bounds are kept, and their text now says so.

The selector bench was not run at slow or fast, nor on the mismatch samples, which print no duty
or pulse figure, and the window bench was not run at the cold point of note `select-window-cold.md`.

# How the loop bench reads the static phase error

The specification's static phase error is the mean offset from the reference pin to clk_out at code
0 in lock. The transistor runs are eleven reference cycles long and start from a vctrl that the deck
found for itself, while R times C1 is about 16 cycles, so they never reach the point where the loop
would settle. A mean over them reads where the start happened to be. The bench therefore composes
the figure from two terms that do not depend on the start, both from the transistor runs:

| term | what it is | how it is read |
|---|---|---|
| balance | the PFD error (fb minus refclk) at which the pump's net charge a cycle is zero, where a settled loop sits | least-squares line through each cycle's net charge into the filter against its PFD error; the charge is C1 dv(vc1) + C2 dv(vctrl) between idle points 2 ns before successive refclk edges, with C1 and C2 from the front end's AC run; the cycles of the run without the step and the step run's cycles from the step on, which spread the errors over 200 ps |
| path | how far clk_out sits from the pin when the PFD sees no error | mean over the run without the step of (clk_out minus pin) less (fb minus refclk), each wrapped into one output period |

`static_phase_error_ps` is the magnitude of their sum, and `static_phase_error_signed_ps` keeps the
sign (negative when clk_out leads the pin). A pump whose net charge does not rise as fb lags gives no
figure, and the row fails. The composition is `measure.composed_static_error`, with tests for a known
40 ps balance in both signs and both signs of the path.

The bench also prints the direct mean over the run without the step,
`pin_to_clk_out_transistor_run_ps`, which is the composed figure with the balance replaced by that
run's mean PFD error (`settled_error_transistor_run_ps`). Attempt 1 of note
`model-agreement-superposition.md` (bench code of commit ec90a15, schematic):

| corner | balance (ps) | path (ps) | static phase error, signed (ps) | direct mean over the run (ps) | mean PFD error of the run (ps) |
|---|---|---|---|---|---|
| tt | -2.3 | 0.6 | -1.7 | -12.1 | -12.6 |
| slow | 8.5 | -16.0 | -7.5 | -68.1 | -52.1 |
| fast | 4.1 | 4.2 | 8.3 | 12.3 | 8.1 |

At slow the run without the step drifts from -5.9 to -84.4 ps at the PFD over its ten cycles as the
loop pulls in its start, so the direct mean there is 60 ps from the point where the loop would settle.
A direct reading in lock needs a transistor run of about 1 us after the start has died out, which
is out of CI's reach.

# Icarus limits met by the model and the testbench

Icarus 13 with `-g2012` crashed or gave wrong results on a few constructs, which the model and
`tb/pll_tb.sv` now avoid:

- `$isunknown` of a concatenation returns 1 for known bits, so the divider read `{sel1, sel0} = 10`
  as unknown. Each bit is checked on its own.
- `.size()` of a queue declared inside an automatic task crashes vvp at start, and `wait` on it
  stops with "recv_object not implemented". The queues are module variables, and the run polls
  them on refclk.
- A `case` on a string compared nothing (an operand width error in vvp), so the testbench picks
  its case with `if` and `==`.
- A package must be compiled before the modules that import it. `model/analog_params.sv` sorts
  first under `model/*.sv`.

Real arithmetic is slow, about 3 us a line. The first ring model integrated the phase with
Simpson's rule on 0.25 ns steps and woke every nanosecond, and a 28 us test run (3 us on the
preset, then the loop closed) cost 5.6 s of CPU. The phase now has a closed form between filter
events and the ring wakes only at the edges it emits and when the filter changes, and the same run
costs 1.1 s.

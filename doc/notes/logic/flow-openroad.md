# The logic through the stock OpenROAD flow

We take `pll_ctrl` from `rtl/` to a routed block with the kit's stock OpenROAD-flow-scripts
(ORFS, in `$FLOW_HOME`) on sky130hd, and read the timing, the router's violations, the area and
the power from the routed design. `flow/flow.py` is the flow bench (`flow` in `signoff/pll.toml`,
`make flow`). It empties `build/flow/`, runs `make finish` of ORFS with `WORK_HOME` there, so
nothing is written into `$FLOW_HOME`, and then times `6_final.odb` with OpenSTA once for each corner
(`flow/corner_timing.tcl`). Any stage that fails, and any report or figure that is missing or
cannot be read, ends the bench with a non-zero status.

## Settings

| setting | value | where |
|---|---|---|
| synthesis | Yosys with `read_slang` (`SYNTH_HDL_FRONTEND = slang`), flat | `flow/config.mk` |
| corners | `CORNERS = slow fast`, ss_100C_1v60 and ff_n40C_1v95 from the kit's `sky130_fd_sc_hd/lib` | `flow/config.mk` |
| floorplan | `CORE_UTILIZATION = 40`, `PLACE_DENSITY = 0.60` | `flow/config.mk` |
| repair margins | 0.1 ns for setup and for hold | `flow/config.mk` |
| adder map | none (`ADDER_MAP_FILE` empty), see below | `flow/config.mk` |
| threads | `NUM_CORES = 2` for every OpenROAD step | `flow/flow.py` |
| refclk | 20 ns (50 MHz) | `flow/constraint.sdc` |
| fb | 5 ns, the fastest feedback clock of the band search | `flow/constraint.sdc` |
| clock groups | refclk and fb asynchronous, since the count crosses by its handshake | `flow/constraint.sdc` |
| ports | inputs and outputs at 4 ns (a fifth of refclk), 10 fF loads, rst_n not timed | `flow/constraint.sdc` |
| derate | `set_timing_derate -early 0.95` and `-late 1.05` on every delay | `flow/constraint.sdc` |

rst_n only clears the two reset synchronisers, which release it on their own clock, so a false path
from it leaves the recovery and removal checks of every other flip-flop timed against the
synchronisers' outputs. The SDC reaches `6_final.sdc` with the derate in it, and the per-corner
timing reads that file and the flow's OpenRCX SPEF (`6_final.spef`), with propagated clocks and only
one corner's Liberty loaded. The router's count is the last `Number of violations` of the
detailed-route log, which must agree with `detailedroute__route__drc_errors` in its metrics. Area
and cell count are the standard cells of `6_report.json` without fill, and the power is the total of
the final report's `report_power` at each corner. That power is OpenSTA's vectorless estimate with
the clocks at their SDC periods, so fb is taken at 200 MHz where it runs at 50 MHz in lock.

## Figures

`make flow` (`signoff sim signoff/pll.toml flow --out build/signoff/flow`) of commit cfaba97, on
the routed layout with OpenRCX parasitics:

| figure | slow | fast | bench figure |
|---|---|---|---|
| worst setup slack (ns) | 0.514 | 3.578 | setup_slack_ns = 0.5143 |
| worst hold slack (ns) | 0.259 | 0.141 | hold_slack_ns = 0.1405 |
| detailed-route violations | | | route_violations = 0 |
| power (mW) | 2.39 | 3.45 | power_slow_mw, power_fast_mw |

The block holds 2161 cells in 16,877 um2 (263 flip-flops and 468 tap cells among them) on a
195 um square die. The worst setup path at slow runs through the feedback counter's incrementer
(`fb_count[2]` to `fb_count[8]`). The worst hold figure at fast is the removal check of the trim's
registers against the released reset (`reset_pipe[1]` to `trim.divisor[5]`). ORFS's own final
report, with both corners in one session, gives that path 0.13 ns. The router needed seven
iterations (703 violations after the first, none after the seventh).

The bench took 373 s of wall time and printed `cpu_s = 599.11`. Pin access runs once in global
routing and again in detailed routing, about a minute each, and detailed routing takes 205 s in all.
The per-corner timing takes about 1 s a corner.

## What failed on the way

The first run kept the platform's adder map. Yosys then built the feedback counter's 12-bit
incrementer as a ripple of `ha_4` half adders, and the path from `fb_count[1]` to `fb_count[7]`
missed the 5 ns period at slow by 0.038 ns (three endpoints, 0.078 ns in all), which the flow's
repair could not close. With `ADDER_MAP_FILE` empty, ABC builds the carry itself and the slow setup
slack is 0.514 ns. The hold slack and the router's count were met in both runs.

## Not run

The flow writes `6_final.gds`, but no DRC or LVS is run on it here, and the flow's `make lvs` fails
as installed. The power comes from no simulation of the logic's activity.

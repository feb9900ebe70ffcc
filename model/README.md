# Real-number model

The model stands in for the analog part of the PLL around the logic. Each block is a module of its
own and reads its parameters at time zero from the file given by `+params=PATH` (one `name value`
a line, SI units, `#` for comments). A missing or unreadable file, a line that is not a name and a
number, a missing name or a name given twice stops the run with `$fatal`. Nothing in `model/` holds
a fitted value: the model bench writes the file from block benches at each corner, and the logic
bench writes one from the plan's design values.

`pll_model` has the pins of the `pll` subcircuit (the 16 ring phases are not brought out) plus
refclk for the logic, the two filter voltages as reals, and `errors`, the number of assertions
that have failed. The package in `analog_params.sv` reads the file, and it must be compiled first,
which `model/*.sv` does. Time is in ns with 1 fs resolution.

We keep the event count low so that a cold start of 25 us costs under a second of CPU in Icarus.
The filter is solved exactly between events, and the ring is tracked by its phase, which has a
closed form between events too. The ring emits only the replica-path edges on which the divider
toggles fb (every N/2 cycles). With `CLK_OUT = 1` it emits every cycle and the selector drives
clk_out; the benches leave it off.

## Blocks and equations

| block | file | equations | parameters |
|---|---|---|---|
| reference receiver | `refbuf.sv` | refclk(t) = ref_in(t - refbuf_delay_s) | refbuf_delay_s, ref_hz |
| PFD | `pfd.sv` | up rises at each refclk rise, dn at each fb rise, both fall pfd_reset_s after both are high; off while pump_en is low | pfd_reset_s, pfd_offset_s, pump_mismatch |
| pump | `chargepump.sv` | I = icp Iunit g ((1 + m/2) up - (1 - m/2) dn), g the PFD gain | pump_unit_a, pump_mismatch, pfd_gain |
| preset | `preset.sv` | drives vctrl and vc1 to preset_v0, v1 or v2 (low, mid, high tap) with time constant preset_tau_s | preset_v0..2, preset_tau_s |
| filter | `loopfilter.sv` | C2 dvctrl/dt = I - (vctrl - vc1)/R, C1 dvc1/dt = (vctrl - vc1)/R | filter_r_ohm, filter_c1_f, filter_c2_f, vdd |
| ring | `ring.sv` | bias: dvb/dt = 2 pi fp (vctrl - vb); f = quadratic through the band's three points; phase = integral of f | ring_v0..2, ring_f_bB_vI, ring_pole_hz, path_delay_s |
| divider | `divider.sv` | fb toggles every N/2 replica-path edges, div_delay_s after the edge | div_delay_s |
| selector | `selector.sv` | clk_out rises c T/128 after the replica-path edge, c the binary of g | none |

With a constant current the filter's two nodes have a closed form: the charge-weighted mean
(C1 vc1 + C2 vctrl)/(C1 + C2) ramps at I/(C1 + C2), and the voltage across R settles to
I R C1/(C1 + C2) with the time constant R C1 C2/(C1 + C2). vctrl is therefore a + b t + c exp(-t/tau)
over each segment between events, and the preset gives the same form with b = 0. The ring's bias
follows that through its pole exactly, and the integral of the quadratic of the bias is summed in
closed form, so the phase carries no step error. The pump has no headroom at the rails, so its
current stops where vctrl would cross 0 V or vdd.

The transistor PFD and pump do not turn a second of phase error into exactly a second of net pump
current: the net charge a cycle grows by g Icp a second of error, with g = pfd_gain (0.96 to 1.00 at
the corners, read from the charge, while the pulse widths alone give 1.06 to 1.13). The pump model
scales both currents by g, which gives the same net charge as scaling the width difference and leaves
the balance point where it was.

The PFD's pulse starts are skewed so that the pump's net charge a cycle is zero at a phase error
(fb minus refclk) of pfd_offset_s. Mismatch alone would balance the charge where dn leads up by
pfd_reset_s m/(1 - |m|/2), and the skew moves that point to pfd_offset_s. In the step run of the
design values the loop held 20.00 ps for 40 cycles with pfd_offset_s at 20 ps.

The replica-path edge lies path_delay_s after the ring's phase crosses a whole cycle, and fb rises
div_delay_s after that. clk_out at code c adds c T/128, T the ring period at the edge.

## Assertions

Each failed assertion prints a line starting `model error:` and adds one to `errors`. Unknown
inputs are checked 1 ps after they change, so that pins changing together are read settled.

| block | assertion |
|---|---|
| refbuf | no refclk rise for more than two reference periods |
| pfd | pump_en unknown |
| pump | icp unknown, or outside 16 to 63 while pump_en is high |
| preset | preset_en unknown, or the taps not one-hot while it is high |
| ring | band unknown |
| ring | vctrl outside ring_v0 - 0.1 V to ring_v2 + 0.1 V for more than two reference periods |
| ring | vctrl beyond 0 V or vdd by more than 1 mV |
| divider | (sel1, sel0) unknown or 11 |
| selector | g unknown |

The window is held for two periods because a pump pulse moves vctrl by up to I R for a few
nanoseconds, which is normal while the loop pulls in (`doc/notes/model/model-vctrl-window.md`).

## Runs for the model bench

`model_run.sv` is the top that the model bench compiles with the logic:

```
iverilog -g2012 -s model_run -o model_run.vvp rtl/*.sv model/*.sv
vvp -n model_run.vvp +params=PATH +mode=coldstart +ratio=10
vvp -n model_run.vvp +params=PATH +mode=step +ratio=10 +band=4 +code=32 +vctrl=0.9275 +vc1=0.9275 \
    +step_s=1e-9 +step_cycle=5 +cycles=40
```

The cold start releases the reset at 1 us, writes the ratio three refclk cycles later (unless it
is 10, the reset value), and runs until lock, the error pin or 60 us. It prints `lock`,
`lock_time_us` (reset release to lock, `nan` without lock), `band`, `code`, `band_error`,
`trim_error`, `timeout_error`, `c_mid`, `c_outer`, `vctrl_lock_v` (`nan` without lock) and
`model_errors`, reading band, code, flags and counts through the register port.

The step run has no logic: pump on, preset off, the filter starting at `+vctrl` and `+vc1`, the ring
in `+band` held until the edge that makes the first fb rise `+error0_s` after the first refclk rise
(default pfd_offset_s), and the reference pin moved `+step_s` later from reference cycle
`+step_cycle` on. It prints `error_K`, fb rise minus refclk rise at the PFD of cycle K, and
`vctrl_K`, vctrl at that refclk rise, for K = 0 to `+cycles` - 1, then `model_errors`.

Both exit with 1 on a failed assertion (after printing) and on a parameter error. A cold start of
the design values takes about 0.7 s of CPU for 25 us, and the 40-cycle step run 0.3 s.

## Fitting at a corner

The model bench (`benches/model.py`, bench `model` in `signoff/pll.toml`) measures the blocks on
transistors at the corner through signoff's header and netlist, writes `model.params` into its run
folder, runs the cold start at ratios 8, 10 and 12, and works out each ratio's loop figures. Its
decks sit in `benches/blocks.py`, one function a block, each returning numbers. Every block is
loaded by its next stage, and clocks come through a source resistance with real edges.

| parameters | deck | drive and loads |
|---|---|---|
| ring_v0..2, ring_f_bB_vI | ring alone, one transient a tap from its operating point, 3 cycles to settle, one to check and 3 read, at 50 steps a cycle | supply through 1 ohm, 60 fF on each phase (both selectors, the 20 fF pin, wire) |
| ring_pole_hz | 40 mV step on vctrl (100 ps edge through 100 ohm) at the band and vctrl that hold 500 MHz, 100 steps a cycle | as above, plus the live selector's two select-clock delay cells and their four band banks on vbp and vbn |
| pump_unit_a, pump_mismatch | DC at code 32, up or down on, vctrl held at 0.3, 0.5 and 0.7 VDD | |
| pfd_reset_s, pfd_offset_s, pfd_gain | PFD and pump at code 32 into vctrl held at 0.5 VDD, phase errors of 0, 10 and 20 ps either way | reference and feedback through 100 ohm with 50 ps edges, 10 fF of logic clock pin on each |
| filter_r_ohm, filter_c1_f, filter_c2_f | AC at 1 MHz into vctrl and into vc1 | idle pump, preset off, replica bias input |
| preset_v0..2, preset_tau_s | each tap onto the filter from the neighbouring tap's level, 2 us | |
| refbuf_delay_s | pin through 50 ohm with its 1 pF, 200 ps edges | PFD reference input, 10 fF of logic clock pin |
| path_delay_s, div_delay_s | ring, replica selector and divider at the 500 MHz point for 9.5 ns | 46 fF on each phase (the live selector, pin and wire), fb into the PFD and 10 fF |
| ring_local_band, ring_local_v0..2, ring_local_f0..2 (loop bench only) | ring at the ring-only lock vctrl and 40 mV either side, each read over ten replica periods | the loop deck's own loads: live selector at code 0, replica path, divider into the PFD, 20 fF pins, 200 fF on clk_out, supply through 1 ohm |

Each ring run starts with stage 0 held apart while the operating point is found. From rest the ring
took several nanoseconds to start and then crept up by about 0.4 % over 40 ns, while from this start it
settles within 0.05 % in three cycles. The pole comes from a least-squares fit of f0 t + df (t - tau (1 - exp(-t/tau)))
to the edges of all 16 phases after the step, with one offset a phase, so it carries the whole lag
of the bias (its phase deficit at long times) rather than only its first nanosecond.

For each ratio the loop gain takes Icp = code x pump_unit_a x pfd_gain, R, C1 and C2 as measured,
the half-period sampling delay and the bias pole, and for Kvco the ring's own slope where the model
locked: three runs 40 mV apart on transistors, read where they reach N x 50 MHz. The quadratic
through the taps can miss that slope by far on a curved characteristic. The ring of the first loop
tunes in an S (about 175 MHz/V near 0.3 VDD, 960 MHz/V at mid window and 160 MHz/V near 0.7 VDD in
band 2 at tt), so the quadratic's slope (`kvco_fit_nN_mhz_per_v`, printed beside `kvco_ring_nN_mhz_per_v`)
is up to 38 % low. `model/loop_gain.py` then gives the unity-gain frequency and the phase margin.

A ratio that does not lock has no bandwidth, margin or lock time, so its figures and the four row
figures are printed as `nan`, which signoff reads as not measured, a failed row. `counted_code_nN`
is round(1418 / |c_outer - c_mid|) before the trim's range check. A failed simulation, a missing line of a cold start or a failed model assertion stops the bench with an
error. The bench took 160 to 270 CPU seconds a corner on two workers, about 2 minutes of wall time, of
which the ring's tuning is about half.

# Control logic

The logic calibrates the ring, closes the loop, watches lock and holds the phase code. It runs on
refclk, the reference after refbuf (50 MHz). Only the feedback counter runs on fb, the divider
output. Every flip-flop has an asynchronous reset from rst_n, released on refclk through two
flip-flops (the counter's feedback side has its own pair on fb), and no flip-flop has an initial
value.

| module | job |
|---|---|
| `pll_ctrl` | top level: reset synchroniser, ratio select, error pin, instances below |
| `sequencer` | steps of calibration, and the count runner that applies a band and tap, settles and counts |
| `band_search` | binary search and neighbour rule, asking for counts |
| `gain_trim` | two 256-cycle counts, reach check, pump code by a restoring divider |
| `freq_count` | feedback edges over 64 or 256 reference cycles, handshake and time-out |
| `lock_detect` | lock from exact windows, sticky loss of lock |
| `registers` | register block |
| `phase_counter` | 7-bit Gray counter for the selector |

`make rtl` synthesises the logic for sky130hd at tt (Yosys with `read_slang`, `dfflibmap` and
`abc` on the tt Liberty, `rtl/synth.tcl`) into `build/rtl/`. A slang warning (width mismatches
included), an inferred latch, a multiple driver, an undriven net or any other Yosys warning fails
the target. The first synthesis gave 1373 cells, 263 of them flip-flops, in 13,300 um2, and
with the band search's same-side rule it gives 1390 cells, 263 flip-flops, in 13,400 um2.

## Ports

| port | dir | meaning |
|---|---|---|
| refclk | in | reference after refbuf; clocks everything but the counter's feedback side |
| fb | in | divider output, up to about 200 MHz during the search |
| rst_n | in | asynchronous reset, active low |
| phase_up, phase_dn | in | one phase step a refclk cycle while exactly one is high |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register write, sampled on refclk |
| reg_rdata[7:0] | out | register read, one cycle after the address |
| lock, error | out | lock flag; band, trim, time-out or loss-of-lock error |
| pump_en, preset_en | out | pump on (loop closed); preset ladder on vctrl and C1 |
| tap_lo, tap_mid, tap_hi | out | one-hot preset tap (0.3, 0.5, 0.7 VDD) |
| sel1, sel0 | out | divider ratio: 00 is 8, 01 is 10, 10 is 12 |
| band[2:0] | out | band code, 0 the fastest |
| icp[5:0] | out | pump code |
| g[6:0] | out | Gray phase code, straight from flip-flops |

The register port and phase_up and phase_dn are synchronous to refclk. A register write is lost
until the reset synchroniser lets go, two refclk cycles after rst_n rises, so the first write must
come later than that (see `doc/notes/logic/logic-write-after-reset.md`). Every output is registered
and has a known value from the moment rst_n falls.

## Registers

| address | register | bits | reset | meaning |
|---|---|---|---|---|
| 0 | control | [1:0] ratio | 1 | 0 for 8, 1 for 10, 2 for 12; 3 is illegal |
| | | [2] recalibrate | 0 | a write of 1 restarts calibration; reads 0 |
| | | [3] band override | 0 | drive band from register 1 and skip the search |
| | | [4] pump override | 0 | drive icp from register 2 and skip the trim |
| 1 | band | [2:0] | 4 | reads the band in use; a write sets the override value (0 to 7) |
| 2 | pump | [5:0] | 32 | reads the pump code in use; a write sets the override value (16 to 63) |
| 3 | phase | [6:0] | 0 | reads the phase code in binary; a write sets a target to walk to |
| | | [7] | 0 | reads 1 while walking to a target |
| 4 | status | [0] lock | 0 | lock flag |
| | | [1] loss of lock | 0 | sticky; cleared by a restart or by writing 1 |
| | | [2] calibration done | 0 | band and pump code final, loop closed |
| | | [3] band error | 0 | the kept band does not reach the target |
| | | [4] trim error | 0 | pump code outside 16 to 63 |
| | | [5] time-out | 0 | a count did not finish in its window plus 8 cycles |
| | | [6] illegal write | 0 | sticky; cleared by writing 1 |
| | | [7] busy | 1 | calibration running (preset to close) |
| 5 | mid count | [7:0] | 0 | c_mid[7:0] of the trim |
| 6 | outer count | [7:0] | 0 | c_outer[7:0] of the trim |
| 7 | high bits | [7:6] c_outer[9:8], [5:4] c_mid[9:8], [3:0] step | 0 | step: 0 preset, 1 search, 2 trim, 3 close, 4 lock, 5 stopped |

Unused bits read 0 and addresses 8 to 15 read 0. A write whose value lies outside its field
(ratio 3, a band above 7, a pump code outside 16 to 63, a phase above 127) changes nothing and sets
the illegal-write bit. Writes to the status register only clear its two sticky bits, and writes
to addresses 5 to 15 are ignored. A control write restarts calibration when it changes the ratio
or sets recalibrate; otherwise it only updates the override bits, which act at once. A restart
drops lock in the cycle of the write.

## Calibration

Frequencies are counted as fb rising edges over a window of reference cycles. With the ring at
N x 50 MHz the feedback runs at 50 MHz, so the target is 64 in a 64-cycle window and 256 in a
256-cycle window at every ratio.

1. Preset: pump off, preset on the mid tap, 30 cycles.
2. Band search: a binary search at the mid tap, MSB first, one 64-cycle count a bit. A count
   above 64 means the band is too fast, so that bit is kept (a slower band).
3. Neighbour: the band on the other side of the target is counted at the mid tap. The band whose
   count is nearer 64 is preferred (the last search band on a tie), and it is counted once more at
   its outer tap on the target's side (the low tap if it counts above 64). It is kept only if that
   count passes 64 by at least one (63 or less at the low tap, 65 or more at the high tap);
   otherwise the other band is kept. When both bands count on the same side of 64, the nearer
   one goes to the trim without the outer count, and the trim's reach test decides. When the search
   ends on band 7 still too fast, there is no other band and band 7 goes to the trim.
   The same-side case arises at the fast end: band 0 is only ever counted as band 1's neighbour,
   so on a slow ring both count below 64. The trim's 256-cycle counts resolve 0.4 % where one
   64-cycle count resolves 1.6 %, so we let them decide. A band 0 that tops out a little above
   600 MHz at ratio 12 counts 64 or 65 at its high tap depending on the window's phase, and would
   otherwise be refused at 64 (`doc/notes/logic/band-choice-fast-end.md`).
4. Gain trim: the kept band is counted over 256 cycles at the mid tap (c_mid) and at the outer
   tap on the target's side (c_outer). If 256 is not between the two counts, band error. Otherwise
   the code is round(TRIM_K / |c_outer - c_mid|) with TRIM_K = 1418 (a parameter of `pll_ctrl`),
   and a code outside 16 to 63, or equal counts, is a trim error.
5. Close: the preset goes back to the mid tap for 16 cycles, then the preset is switched off and
   the pump on.
6. Lock: 64-cycle windows run back to back. Two windows in a row with exactly 64 set lock. Once
   locked, a window off by more than one sets loss of lock, which drops lock and raises the error
   pin until it is cleared; lock can be found again meanwhile.

Before each count the runner waits 16 cycles after a tap change, 4 after a band change and 1
otherwise. A band or trim error stops the sequence with the pump off and the preset on the mid
tap. So does a time-out, in any step including the lock watch.

In the logic bench's nominal run at ratio 10 (the plan's design values), the steps took these
times after the reset was released:

| step | counts | time |
|---|---|---|
| ratio write and preset | none | 0.6 us |
| band search and neighbour | five of 64 cycles | 7.7 us |
| gain trim | two of 256 cycles, division | 11.5 us |
| close | none | 0.3 us |
| lock | three windows (the first during settling) | 4.3 us |
| total | | 24.5 us |

## Frequency counter

The reference side raises a gate for exactly the window. The feedback side synchronises it with
two flip-flops, counts the edges while its synchronised copy is high, and that copy returns as the
acknowledge through two more flip-flops. Once the acknowledge has risen and fallen again, the count
no longer changes and is taken over. The count is therefore the number of fb edges inside the
window, and in lock it is exactly 64. The path from the feedback counter to the reference-side
count register is held stable by the handshake and needs no timing of its own.

A count that has not finished within its window plus 8 reference cycles ends in a time-out. The
acknowledge needs up to two fb periods and three refclk cycles after the window, so a count of a
feedback clock below about 17 MHz can time out. The search tries a slower band only after a faster
one has counted above the target, at most two band steps away, so with band steps of 30 % or less
every band it counts runs above about 30 MHz at fb.

## Verification

The logic bench (`benches/logic.py`, bench `logic` in `signoff/pll.toml`) runs `tb/pll_tb.sv` in
Icarus with the analog model of `model/` closing the loops, eighteen cases in all. Its figures and
the model are described in `model/README.md`.

# Reference and feedback paths hold the same stages

The static phase error is the offset from the reference pin to clk_out at code 0 in lock. It is the
sum of the offset at the PFD inputs where the pump's net charge is zero (the balance offset) and the
difference between the two paths that meet there: pin to refclk, and clk_out's twin clk_replica to
fb. The first loop read 94 ps at tt and 149 ps at slow. Its balance offset of -60 ps was a fault of
the bench (note `../loop/loop-pump-start-tail.md`), and the rest came from paths made of different
stages: refbuf was two inverters, while fb came out of a TSPC flop, and the PFD saw a 200 ps fb edge
against a faster refclk.

Each path now holds a copy of the other's stage.

| path | stages |
|---|---|
| reference | pin, receiver (two inverters), output stage of the retime flop with its fb driver and 15 fF of wire, PFD |
| feedback | clk_replica, receiver (an exact copy), divide-by-2 and retime flops, fb driver with 15 fF of wire, PFD |

The copy of the flop in refbuf keeps the clocked NMOS stack, the pull-up and the fb driver at the
divider's sizes. A flop with its data held high would give one rising edge and then stay high, so
the stage's y input comes from clk through a 36 kohm and 80 fF delay and an inverter instead: refclk
rises on clk through the same stack as fb does and falls about 2 ns later. The gates that clock the
divider's other flop are repeated as dummies on refbuf's internal clock, so both receivers drive the
same load. Both PFD inputs now come from the same driver into the same load, with about 110 ps
edges, and the fb driver is twice its first size for that.

The pin's edge is slow (200 ps through 50 ohm into 1 pF), while clk_replica's is fast, and a
receiver with its trip point at mid-rail passes a slow rising edge about 35 ps later than a fast
one at tt. The first inverter of both receivers is therefore NMOS-heavy (3 um PMOS, 6 um NMOS),
which puts its trip point low and leaves 7 ps at tt, 12 ps at slow and -2 ps at fast between the two
edges. Only rising edges are timed, so the weak pull-up costs nothing.

The divider's clock pin first carried a 34 fF MIM so that clk_replica would see a quarter of
clk_out's load. In the loop clk_replica then came 31 ps after clk_out, because the replica selector
was matched to clk_out with its output unloaded. The MIM is gone, and the pin is now the receiver
alone, about 20 fF. Note that clk_replica still carries the replica selector's own load, which with
the receiver makes a quarter of clk_out's 200 fF load (analog/selector.spice, note
`../loop/replica-drawn-string.md`).

| corner | balance offset (ps) | path offset (ps) | static phase error (ps) |
|---|---|---|---|
| tt | 2.2 | -3.6 | -1.4 |

All figures are from the loop bench's transistor run on schematics.

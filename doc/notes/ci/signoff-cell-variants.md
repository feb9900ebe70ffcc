# Replica variants were missing from the sign-off netlist

`signoff` builds each listed cell from its file by taking the subcircuit named after the cell and
the subcircuits that it instantiates. `coarsemux_fixed` and `outbuf_replica` sit in the same files
as `coarsemux` and `outbuf` but are not instantiated by them, so they were left out, and every loop
and selector run under `signoff` stopped at "unknown subckt". The configuration now names those two
files as the cells' netlists, which `signoff` includes whole.

The replica path has since gained `interpolator_replica`, so `analog/interpolator.spice` is
named and included whole as well, three files in all (signoff/pll.toml).
Once the interpolator was drawn, `interpolator_replica` moved to a file of its own, and it is gone
now that the replica path carries the drawn interpolator (note `../loop/replica-drawn-string.md`),
so two files are named whole.

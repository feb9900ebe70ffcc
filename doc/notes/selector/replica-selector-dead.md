# Replica selector never started the divider

The first replica path was a copy of the whole selector with its Gray inputs tied to code 0 and its
reset tied off. Its last select rank is clocked by its own leading output, so from a power-up
state with every select line low the replica passed no phase, clocked nothing and the divider never
saw an edge (a clock-core run from `uic` gave two output crossings in 30 ns). We replaced its coarse
mux by `coarsemux_fixed`, which has the code-0 lines wired to the tri-state enables and keeps every
tri-state gate on the phases and every drain on the buses, so the phase loading and the lead and lag
delays stay those of the live mux at code 0. It also drops about 1,200 devices from every loop deck.

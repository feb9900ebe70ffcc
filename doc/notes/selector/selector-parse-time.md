# Netlist expansion grows with the square of the device count

The device counts and times below are those of the first selector deck. The present selector deck
holds about 990 MOS devices and expands in about 50 s (`selector-cpu-path-walk.md`).

Each SKY130 MOS instance expands its subcircuit with its own copies of every binned model, and ngspice's expansion time grows with the square of the number of instances (about 9 s for 500 devices, 30 s for 1000, 100 s for 2000). The selector bench deck (ring, live selector and replica, about 3000 devices) takes several minutes to expand before the transient starts, in every run. Splitting the sweep across more runs therefore costs CPU time, and each device removed from the select registers saves time twice, in expansion and in every time step.

# Source-switched pump leaks charge after every pulse

The first pump had long mirror devices (NMOS 1 x 4 um, PMOS 2 x 2 um) with the switches on their sources. After each reset pulse the switched source node drifted back toward cut-off through the mirror device, in weak inversion, for the whole reference period, and the two sides did not cancel. The net charge at zero phase error was -21 fC a cycle, about 210 ps of static phase error at 100 uA, and the bias lines moved by 85 mV at each pulse. The sources are now short (NMOS 0.5 x 1 um, PMOS 1 x 0.5 um, equal gate area on both sides) with a cascode each for output resistance, and the bias lines carry MOS decoupling. The net charge dropped to about 0.1 fC at typical once the PFD's upb and dn edges were lined up.

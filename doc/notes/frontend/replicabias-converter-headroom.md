# Converter had no drain room on the head diode

A degenerated converter's source sits at vctrl less its gate voltage, up to 0.75 V at 0.7 VDD, while
the head diode holds vbp near 0.55 V, so a converter drawing straight from vbp was in triode over the
upper half of the window. An lvt head diode (vbp near 1 V) made room but the lvt heads compressed the
tuning further and the ring stayed latched at 125 C.

The converter now sinks from an lvt PMOS diode (fold, near 1.1 V), mirrored 1:4 through cascodes into
an NMOS diode that sets the ring feet (vbn). The amplifier moved to the heads: it drives vbp so that
the replica half-cell sits at mid-supply. Without the cascodes the mirror ratio fell by 11 % over the
window. The converter's drain keeps at least 0.15 V at the slow corner and -40 C.

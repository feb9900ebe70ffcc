# Band lost its target between -40 C and 125 C at the fast corner

Superseded by `ring-band-temperature-drift-bottom.md` and
`../frontend/replicabias-square-law-slope.md`. The 10/2 NMOS described here is gone. The fixed
part now comes from a native floor device on the mid-supply reference with a res_high_po source
resistor (analog/replicabias.spice).

The reference current had its fixed part from an NMOS with its gate on the supply. That current
falls with temperature through mobility, and so did every band. At the fast corner the slowest
band moved by 20 % at the 0.3 VDD tap and 14 % at the 0.7 VDD tap between -40 C and 125 C. A
600 MHz target chosen at -40 C in band 6 (mid tap 582 MHz) was out of reach at 125 C, where the
band topped out at 597 MHz (margin -0.5 %). The fixed part now comes from a 10/2 NMOS with its
gate on the mid-supply reference, near the zero-temperature-coefficient point. The 0.3 VDD tap of
band 6 then moves by 2 % over temperature at the fast corner, each band tunes over a wider window,
and the margin became positive at every corner.

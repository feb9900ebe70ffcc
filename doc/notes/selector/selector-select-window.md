# Select registers switch too late for a down step

Superseded by the rebuilt coarse mux: the coarse and fine ranks have clocks of their own from
replica ring stages and the pick has two levels of four (analog/coarsemux.spice). The present
state of the select window is in `selector-select-window-600-slow.md`.

The last select rank is clocked by the leading output delayed by two ring stages. On top of those 2T/16 the path holds the coarse mux (its 16-drain tri-state bus falls in about 300 ps at typical), four clock inverters and the register's clock-to-enable delay. At typical and 500 MHz the select lines move only 24 ps before the new leading phase k-1 rises on a down step, and at the slow corner they move while it rises. The first output edge after a coarse step then comes 9 to 21 ps late at typical, and the slow corner gave a 789 ps pulse. Larger data devices in the tri-states with one clock inverter fewer gained 23 ps at typical but moved the fine selects ahead of the tap 7 fall at the slow corner, so that change was not kept. The coarse window (after phase k+2 falls, before phase k-1 rises) and the fine window (after tap 7 falls, before the taps rise again) need separate clocks, with the fine rank later, and the coarse mux needs a faster bus (two levels of four).

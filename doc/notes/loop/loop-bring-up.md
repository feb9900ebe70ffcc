# Closing the loop, block by block

The loop was first closed with every block behavioural (`benches/loop_behavioural.sp`: XSPICE PFD,
switched-current pump, ideal RC filter and a phase-integrator oscillator with its divider). It
locked from a 1 ns error in about 1.1 us with Kvco = 300 MHz/V and code 40. The refbuf, PFD, pump,
filter and preset were then put in as transistors around the behavioural oscillator, which is the
settling run of the loop bench, and the divider was added on its own in a short run. The last step
was the whole transistor deck. The blocks were not swapped one at a time in between, and the ring
and selectors went in together with the divider, because a transistor ring needs the selector
replica to clock the divider.

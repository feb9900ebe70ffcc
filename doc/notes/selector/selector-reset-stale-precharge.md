# Select ranks lost code 0 when reset was released under a resting clock

At tt the selector bench read `reset_start_ok = 0`. Two faults were behind it.

The bench started the selector from `uic` with every flop's output stage set but its precharged
node y and the select-clock chain left at 0 V. The coarse clock chain then settled from 0 V to its
resting level, which is high when no select line is high, and that one rising edge clocked code 0
into the coarse rank about 0.4 ns into the run. clk_out ran before any reset, so the reset test
tested nothing. The bench now starts the dead state consistently: both select clocks and their
delay cells at their resting levels, the clock pick with clockphase low, the buses low, and each
flop in its evaluated state (y the complement of s3, x the complement of y).

With that state the reset itself failed. While no line is high both select clocks rest high, so
during reset the TSPC flops never pass through their transparent phase and y keeps its power-up
value. The reset forces only s3. Once rst_n rose with the clock still high, the output stage
evaluated the stale y, and the member 0 and group 0 flops dropped code 0 about 0.4 ns after the
release. clk_out stopped for a cycle until the next clock edge restored it. Every reset flop
(coarsemux_flopsel, coarsemux_flop0) now has a 1/0.15 device from y to the stage's clocked
foot, gated by rst. Under reset with the clock high it clears y, so the release keeps s3 high.
With the clock low it is in series with the off clock device, so it never fights the precharge.

With both changes the tt corner run gives `reset_start_ok = 1` with no clk_out edge before the
reset, and clk_out starts about 1.1 ns after rst_n falls at tt and 1.4 ns at fast.

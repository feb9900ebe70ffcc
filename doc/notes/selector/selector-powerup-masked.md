# The all-low power-up state recovered by itself in the bench

Refined by `selector-reset-stale-precharge.md`, which sets the select clocks, their delay cells and
each flop's precharged node consistently as well.

The selector bench starts from `uic` with every select register and synchroniser low, which should leave clk_out dead until rst_n is pulsed. In the first version clk_out started running at about 13 ns, before the reset, so the reset test passed without testing anything. The nodes left at 0 V by `uic` caused it: the select-bar lines started low and opened the lead tri-states for a moment, and the clock chain and reset drive swung once as they settled, so the last rank clocked code 0 in. The bench now also sets the idle lead and lag buses, the clock chain, the reset drive and the select-bar lines to the levels a floating bus leaves them at. clk_out then stays dead until the reset and starts within one cycle of it. The bench prints the clk_out edges seen before the reset, and reset_start_ok counts only when there were none.

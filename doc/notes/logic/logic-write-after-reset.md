# Cold starts at 8 and 12 calibrated for 10

The first cold starts of the model run at ratios 8 and 12 locked on the same band and code as at
10. The run wrote the ratio register in the first refclk cycle after rst_n rose, while the reset
synchroniser still held the register block in reset for two cycles, so the write was lost and the
ratio stayed at its reset value of 10. The run and the testbench now write three cycles after the
release, and `rtl/README.md` states the rule. The readback and coldstart cases of the logic bench
check the divider select and the control register against the ratio asked for.

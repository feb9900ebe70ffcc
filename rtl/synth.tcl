# Synthesis of the logic for sky130hd at tt, into build/rtl
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/rtl

# Cell views, so that checks know each pin's direction
yosys read_liberty -lib $lib

# Width mismatches and other slang warnings stop the run
yosys read_slang -Wconversion -Werror --top pll_ctrl {*}[lsort [glob rtl/*.sv]]
yosys hierarchy -check -top pll_ctrl
yosys proc

# No latch may be inferred
yosys select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$sr

yosys synth -top pll_ctrl -flatten
yosys dfflibmap -liberty $lib -dont_use *lpflow*
yosys abc -liberty $lib -dont_use *lpflow*
yosys opt_clean -purge
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# Multiple drivers, undriven nets and loops
yosys check -assert -mapped

yosys tee -o $out/cells.txt stat -liberty $lib
yosys write_verilog -noattr $out/pll_ctrl.v

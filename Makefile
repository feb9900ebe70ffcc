SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGS := build/logs

.NOTPARALLEL:
.PHONY: setup test sim sim-loop check plots rtl select-window layout layout-plots flow

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# pytest exits 5 when it collects nothing, which fails this target too
test:
	$(PYTHON) -m pytest -q

# The model bench at tt; its status is signoff sim's own. Both simulate the drawn cells' layout,
# so they draw it first.
sim: layout
	signoff sim signoff/pll.toml model --corner tt

sim-loop: layout
	signoff sim signoff/pll.toml loop --corner tt

# Magic draws each cell from the kit's device generators into build/layout (.mag and .gds). A
# script that stops early leaves no .gds, which fails the target.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := interpolator finemux

layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
	  rm -f build/layout/$$cell.gds; \
	  echo "layout: $$cell"; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/$$cell.tcl \
	    > $$cell.log 2>&1 < /dev/null); \
	  if [ ! -s build/layout/$$cell.gds ]; then \
	    tail -n 20 build/layout/$$cell.log; echo "layout: $$cell.gds was not written"; exit 1; fi; \
	done

# KLayout draws each cell's GDS in the kit's colours
layout-plots: layout
	@for cell in $(LAYOUTS); do \
	  $${PYTHON_EXE:-python3} doc/layout_png.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; \
	done

# Every configuration's signoff run must exit 0. The runs go side by side, so the short
# configuration's benches take cores that the long one leaves idle; a run that leaves no status fails.
check: setup test layout
	@if [ -z "$(CONFIGS)" ]; then echo "check: no configuration in signoff/ besides limits files"; exit 1; fi
	@mkdir -p $(LOGS)
	@rm -f $(LOGS)/*.status
	@for config in $(CONFIGS); do \
	  log=$(LOGS)/$$(basename $$config .toml).log; \
	  echo "== signoff run $$config started (full log in $$log)"; \
	  (status=0; signoff run $$config > $$log 2>&1 < /dev/null || status=$$?; echo $$status > $$log.status) & \
	done; \
	wait; \
	failed=0; \
	for config in $(CONFIGS); do \
	  log=$(LOGS)/$$(basename $$config .toml).log; \
	  status=$$(cat $$log.status 2>/dev/null || echo none); \
	  echo "== signoff run $$config (full log in $$log)"; \
	  tail -n 40 $$log; \
	  echo "== CPU time of each bench run ($$config)"; \
	  $(PYTHON) benches/cpu_report.py build/signoff/$$(basename $$config .toml)/spec || failed=1; \
	  if [ "$$status" != 0 ]; then echo "check: signoff run $$config exited with status $$status"; failed=1; fi; \
	done; \
	echo "== pending rows (signoff/pending)"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "none"; fi; \
	exit $$failed

# The titles name the runs behind them, which only the caller knows (make plots RUN="CI run of abc1234")
plots:
	@if [ -z "$(RUN)" ]; then echo "plots: set RUN to the run that made the latest bench folders"; exit 1; fi
	$(PYTHON) doc/plots.py --run "$(RUN)"

# The select window bench at its rows' corners (600 MHz at slow, 400 MHz at fast), as CI runs it
select-window: layout
	signoff sim signoff/pll.toml window --samples 0 -j 2 --out build/signoff/select-window

# Logic for sky130hd at tt; any Yosys warning other than ABC's notes fails the target
rtl:
	@mkdir -p build/rtl
	yosys -q -c rtl/synth.tcl -l build/rtl/yosys.log
	@if grep -v '^ABC:' build/rtl/yosys.log | grep -i 'warning:'; then \
	  echo "rtl: Yosys printed warnings (build/rtl/yosys.log)"; exit 1; fi
	@awk '/ cells$$/ {cells = $$1} /__df/ {flops += $$1} /Chip area/ {area = $$NF} \
	  END {printf "rtl: %d cells, %d flip-flops, %.0f um2 (build/rtl/pll_ctrl.v)\n", cells, flops, area}' \
	  build/rtl/cells.txt

# The logic through the stock OpenROAD flow (run folders in build/flow), timed at slow and fast
flow:
	signoff sim signoff/pll.toml flow --out build/signoff/flow

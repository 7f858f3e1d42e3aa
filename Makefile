# ============================================================================
# Makefile    set-up, lock run, plots and tests of hebedge
# ============================================================================

HOST_PYTHON ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/hebedge.toml
CONFIGS     := signoff/frontend.toml signoff/hebedge.toml
DRAWN       := comparator edge_combiner
LOCK        := build/lock
PLOTS       := build/plots
LOCKS       ?= $(LOCK)

.PHONY: setup layout layout-plots lock lock-720 plots flow flow-plot test unit signoff crossings fine-step logic-faults logic-parameters clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

# The first python3 on the path makes the virtual environment. Its copy of requirements.txt
# marks a finished install, so a second set-up does nothing. An environment whose creation
# failed is removed, because it may hold no pip.
setup: $(VENV)/requirements.txt

$(VENV)/requirements.txt: requirements.txt
	[ -x $(PYTHON) ] || $(HOST_PYTHON) -m venv --clear $(VENV) || { rm -rf $(VENV); exit 1; }
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@cp requirements.txt $@

# ----------------------------------------------------------------------------
# Drawn cells: GDS from the klayout.db scripts, and their pictures
# ----------------------------------------------------------------------------

layout:
	@mkdir -p build/gds
	@for cell in $(DRAWN); do $(PYTHON) layout/$$cell.py || exit 1; done

layout-plots: layout
	$(PYTHON) tools/layout_plot.py $(DRAWN) --out doc/plots

# ----------------------------------------------------------------------------
# Main job: typical-corner lock on transistors, with its plots
# ----------------------------------------------------------------------------

# The plots are drawn whatever the rows show, and the target then ends with the bench's status.
lock: setup layout
	@status=0; \
	signoff sim $(CONFIG) loop --corner tt --out $(LOCK) || status=$$?; \
	$(MAKE) --no-print-directory plots || { [ $$status -ne 0 ] || status=1; }; \
	[ $$status -eq 0 ] || echo "loop bench at tt: exit $$status, see the rows above and $(LOCK)"; \
	exit $$status

# The same bench in mode 0, at 720 MHz, once at tt; its figures are recorded in the README.
lock-720: setup layout
	HEBEDGE_MODE=0 signoff sim $(CONFIG) loop --corner tt --out build/lock-720

plots:
	signoff sim $(CONFIG) osc --corner tt --out $(PLOTS)/osc
	$(PYTHON) tools/plots.py --osc $(PLOTS)/osc --lock $(LOCKS) --out doc/plots

# ----------------------------------------------------------------------------
# Control logic through the stock OpenROAD flow, and a picture of it
# ----------------------------------------------------------------------------

flow: setup
	@echo "flow: the control logic through the stock OpenROAD flow into build/flow (about 20 minutes on two threads)"
	$(PYTHON) -m flow.run

flow-plot:
	$(PYTHON) tools/layout_plot.py hebedge_logic --gds build/flow --out doc/plots --size 700

# ----------------------------------------------------------------------------
# Tests: measurement code, then the whole sign-off
# ----------------------------------------------------------------------------

test: setup unit layout signoff

unit:
	$(PYTHON) -m pytest -q

# Both configurations run, whatever the first one's verdict.
signoff:
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

# ----------------------------------------------------------------------------
# Crossings: block benches at ss cold and ff hot, outside CI
# ----------------------------------------------------------------------------

crossings:
	$(PYTHON) tools/crossings.py --config $(CONFIG) --report doc/crossings.rst

# ----------------------------------------------------------------------------
# Start and jitter runs of the tt lock again at a 5 ps step, after `make lock`
# ----------------------------------------------------------------------------

fine-step:
	$(PYTHON) tools/fine_step.py --run $(LOCK)/spec/loop/tt --step 5e-12

# ----------------------------------------------------------------------------
# Logic testbench on each deliberate test bug of the logic, outside CI
# ----------------------------------------------------------------------------

logic-faults:
	$(PYTHON) tools/logic_faults.py --out build/logic_faults

# ----------------------------------------------------------------------------
# Logic testbench parameters from a model run at tt, outside CI
# ----------------------------------------------------------------------------

# RUN is the run folder (a `signoff sim --out` folder will do) and SOURCE names the run
logic-parameters:
	@[ -n "$(RUN)" ] && [ -n "$(SOURCE)" ] || { echo 'usage: make logic-parameters RUN=<folder> SOURCE="<run>"'; exit 2; }
	$(PYTHON) tools/logic_parameters.py $(RUN) --run "$(SOURCE)"

clean:
	rm -rf build

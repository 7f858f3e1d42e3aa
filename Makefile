# ============================================================================
# Makefile    set-up, lock run, plots and tests of hebedge
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/hebedge.toml
LOCK    := build/lock
PLOTS   := build/plots
LOCKS   ?= $(LOCK)

.PHONY: setup lock plots test unit signoff crossings fine-step logic-faults clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# ----------------------------------------------------------------------------
# Main job: typical-corner lock on transistors, with its plots
# ----------------------------------------------------------------------------

# The plots are drawn whatever the rows show, and the target then ends with the bench's status.
lock: setup
	@status=0; \
	signoff sim $(CONFIG) loop --corner tt --out $(LOCK) || status=$$?; \
	$(MAKE) --no-print-directory plots || { [ $$status -ne 0 ] || status=1; }; \
	[ $$status -eq 0 ] || echo "loop bench at tt: exit $$status, see the rows above and $(LOCK)"; \
	exit $$status

plots:
	signoff sim $(CONFIG) osc --corner tt --out $(PLOTS)/osc
	$(PYTHON) tools/plots.py --osc $(PLOTS)/osc --lock $(LOCKS) --out doc/plots

# ----------------------------------------------------------------------------
# Tests: measurement code, then the whole sign-off
# ----------------------------------------------------------------------------

test: setup unit signoff

unit:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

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

clean:
	rm -rf build

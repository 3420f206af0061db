PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rhifrac.toml
CORNER ?= tt_0v70_25c

.PHONY: all setup build test loop loop-top logic-plants plots clean

all: build

include mk/cosim.mk

# SET-UP
setup: build/.python-packages

build/.python-packages: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build
	touch $@

build: setup $(COSIM_BUILD)/rhifrac_logic.so $(COSIM_BUILD)/mmd_latch_stand_in.so

# TESTS AND SIGN-OFF
# The unit tests run beside the sign-off to save their two minutes, and both must pass.
test: build
	@$(PYTHON) -m pytest -q tests > build/unit-tests.log 2>&1 & tests=$$!; \
	$(SIGNOFF) run $(CONFIG); signed=$$?; \
	wait $$tests; passed=$$?; \
	echo "unit tests:"; cat build/unit-tests.log; \
	test $$signed -eq 0 && test $$passed -eq 0

# CLOSED LOOP AT ONE CORNER
# The plot is committed as doc/plots/lock_transient.png from a run at the typical corner.
LOOP_RUN := build/signoff/rhifrac.sim.loop/spec/loop/$(CORNER)

# A row that misses is a result, so the plot is drawn whatever signoff's verdict, and make
# fails only when the bench left no run to plot.
loop: build
	-$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) -m rhifrac.plots $(LOOP_RUN) build/lock_transient_$(CORNER).png
	@echo "lock transient: build/lock_transient_$(CORNER).png"

# SETTLING FROM THE TOP OF THE INTEGER RANGE
# The loop bench's settling run started at FCW 19.2, at every corner. It has no row, so the
# sign-off run leaves it out.
loop-top: build
	$(SIGNOFF) sim $(CONFIG) loop_top

# PLANTS OF THE LOGIC BENCH
# Every band from transistor tuning runs at each corner, written over the cases in tests/cases/.
logic-plants: build
	for corner in tt_0v70_25c ss_0v665_105c ff_0v735_m40c; do \
		$(SIGNOFF) sim $(CONFIG) logic_plants --corner $$corner || exit 1; \
	done

clean:
	rm -rf build spec

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rhifrac.toml
CORNER ?= tt_0v70_25c

.PHONY: all setup build test loop plots clean

all: build

include mk/cosim.mk

# SET-UP
setup: build/.python-packages

build/.python-packages: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build
	touch $@

build: setup $(COSIM_BUILD)/loop_logic.so $(COSIM_BUILD)/mmd_latch_stand_in.so

# TESTS AND SIGN-OFF
test: build
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

# CLOSED LOOP AT ONE CORNER
# The plot is committed as doc/plots/lock_transient.png from a run at the typical corner.
LOOP_RUN := build/signoff/rhifrac.sim.loop/spec/loop/$(CORNER)

# A row that misses is a result, so the plot is drawn whatever signoff's verdict, and make
# fails only when the bench left no run to plot.
loop: build
	-$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) -m rhifrac.plots $(LOOP_RUN) build/lock_transient_$(CORNER).png
	@echo "lock transient: build/lock_transient_$(CORNER).png"

clean:
	rm -rf build spec

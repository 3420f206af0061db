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
loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

clean:
	rm -rf build spec

# CO-SIMULATION LIBRARIES
# Each library holds one Verilated model behind benches/cosim/cosim_shim.cpp, for
# ngspice's d_cosim. The shim replaces the one that vlnggen links in, because that one
# drops sim_args and frees the model's context.

VERILATOR ?= verilator
NGSPICE_INCLUDE ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/src
COSIM_BUILD ?= build/cosim
COSIM_CXXFLAGS := -fPIC -fvisibility=hidden -I$(abspath $(NGSPICE_INCLUDE))
COSIM_SHIM := benches/cosim/cosim_shim.cpp

LOGIC_SOURCES := $(sort $(wildcard rtl/*.sv)) benches/cosim/rhifrac_logic_cosim.sv
STAND_IN_SOURCES := benches/stand_ins/mmd_latch_stand_in.sv

# cosim_library: top module, input bits, output bits, sources
# Only Cosim_setup is exported, because d_cosim opens every library with RTLD_GLOBAL and
# two Verilated models in one run would otherwise bind to each other's symbols.
define cosim_library
	@test -f $(NGSPICE_INCLUDE)/ngspice/cosim.h || \
		{ echo "ngspice co-simulation headers not found in $(NGSPICE_INCLUDE)"; exit 1; }
	rm -rf $@.obj
	$(VERILATOR) --cc --exe -Wall --Mdir $@.obj --prefix Vcosim --top-module $(1) \
		-CFLAGS "$(COSIM_CXXFLAGS) -DCOSIM_IN_BITS=$(2) -DCOSIM_OUT_BITS=$(3)" \
		$(abspath $(COSIM_SHIM)) $(4)
	$(MAKE) -C $@.obj -f Vcosim.mk Vcosim__ALL.a cosim_shim.o verilated.o verilated_threads.o
	printf '{\n  global: Cosim_setup;\n  local: *;\n};\n' > $@.map
	$(CXX) -shared -Wl,--version-script=$@.map -o $@ $@.obj/cosim_shim.o \
		$@.obj/verilated.o $@.obj/verilated_threads.o $@.obj/Vcosim__ALL.a -pthread -latomic
endef

$(COSIM_BUILD)/rhifrac_logic.so: $(LOGIC_SOURCES) $(COSIM_SHIM) mk/cosim.mk
	@mkdir -p $(COSIM_BUILD)
	$(call cosim_library,rhifrac_logic_cosim,7,28,$(LOGIC_SOURCES))

$(COSIM_BUILD)/mmd_latch_stand_in.so: $(STAND_IN_SOURCES) $(COSIM_SHIM) mk/cosim.mk
	@mkdir -p $(COSIM_BUILD)
	$(call cosim_library,mmd_latch_stand_in,8,2,$(STAND_IN_SOURCES))

.PHONY: cosim cosim-clean
cosim: $(COSIM_BUILD)/rhifrac_logic.so $(COSIM_BUILD)/mmd_latch_stand_in.so

cosim-clean:
	rm -rf $(COSIM_BUILD)

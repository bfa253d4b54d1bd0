# ---------------------------------------------------------------------------
# Makefile   beazc builds, main run and tests
# ---------------------------------------------------------------------------

SIGNOFF  ?= signoff
TCLSH    ?= tclsh
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL      := rtl/beazc_logic.sv rtl/beazc_cosim.sv
COSIM    := build/rtl/beazc_cosim.so

.PHONY: all convert test step-check clean

all: $(COSIM)

# Logic for ngspice's d_cosim. vlnggen names the library after a .v source,
# so with SystemVerilog sources it writes ".so", which is renamed here.
$(COSIM): $(RTL)
	rm -rf build/rtl
	mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen -- --top-module beazc_cosim $(abspath $(RTL)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f build/rtl/.so || { cat build/rtl/vlnggen.log; exit 1; }
	mv build/rtl/.so $@

# Whole converter at typical, six inputs
convert: $(COSIM)
	$(SIGNOFF) sim signoff/beazc.toml convert --corner tt
	@cat build/signoff/beazc.sim.convert/spec/convert/tt/post.log

# residue and convert at tt again with the event step halved; the changes
# go into the design notes
step-check: $(COSIM)
	$(TCLSH) scripts/step_check.tcl

test: $(COSIM)
	$(TCLSH) tests/run_all.tcl $(CONFIGS)

clean:
	rm -rf build

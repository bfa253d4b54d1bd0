# ---------------------------------------------------------------------------
# Makefile   beazc builds, main run and tests
# ---------------------------------------------------------------------------

SIGNOFF  ?= signoff
TCLSH    ?= tclsh
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL      := rtl/beazc_logic.sv rtl/beazc_cosim.sv
COSIM    := build/rtl/beazc_cosim.so

.PHONY: all convert layout layout-png test step-check crossings crossings-doc crossings-mismatch crossings-clean clean

all: $(COSIM)

# Drawn cells, from their Magic scripts
MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/caparray.gds

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	  || { cat build/layout/$*.log; exit 1; }
	test -f $@ || { cat build/layout/$*.log; exit 1; }

# Pictures of the drawn cells for the documents
layout-png: $(LAYOUTS)
	$(PYTHON_EXE) layout/picture.py build/layout/caparray.gds doc/caparray_layout.png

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

# Crossings of the specification's ranges, outside CI (runs/crossings.toml):
# every block bench at the four crossings, the power-up run at tt and
# ss_cold, and doc/crossings.rst from their logs. Each run is made only when
# its results are missing; 'make crossings-clean' drops them. Every run takes
# one core, so 'make -j 2 crossings' keeps to two ngspice runs at once.
CROSS        := build/crossings
CROSS_SIM    := nice -n 10 $(SIGNOFF) sim runs/crossings.toml
CROSS_BLOCKS := caparray comparator zcd timing resamp sar1_dac sar2_dac refs
CROSS_CORNER := ss_cold_hv,ff_hot_lv,ss_cold_rclow,ff_hot_rchigh
CROSS_PU     := tt ss_cold

crossings: $(CROSS)/blocks/spec/values.csv $(foreach c,$(CROSS_PU),$(CROSS)/power_up/$(c)/spec/values.csv)
	$(TCLSH) scripts/crossings_doc.tcl

crossings-doc:
	$(TCLSH) scripts/crossings_doc.tcl

# signoff sim exits non-zero when a row is missed, so only a missing
# values.csv stops the make
$(CROSS)/blocks/spec/values.csv:
	mkdir -p $(CROSS)
	echo '$(CROSS_SIM) $(CROSS_BLOCKS) --corner $(CROSS_CORNER) --samples 0 -j 1 --out $(CROSS)/blocks' > $(CROSS)/blocks.cmd
	date -u +%Y-%m-%dT%H:%MZ > $(CROSS)/blocks.date
	-$(CROSS_SIM) $(CROSS_BLOCKS) --corner $(CROSS_CORNER) --samples 0 -j 1 --out $(CROSS)/blocks \
	  > $(CROSS)/blocks.log 2>&1
	test -f $@

$(CROSS)/power_up/%/spec/values.csv: $(COSIM)
	mkdir -p $(CROSS)/power_up
	echo '$(CROSS_SIM) power_up --corner $* -j 1 --out $(CROSS)/power_up/$*' > $(CROSS)/power_up/$*.cmd
	date -u +%Y-%m-%dT%H:%MZ > $(CROSS)/power_up/$*.date
	-$(CROSS_SIM) power_up --corner $* -j 1 --out $(CROSS)/power_up/$* > $(CROSS)/power_up/$*.log 2>&1
	test -f $@

# The converter on three fixed mismatch seeds at tt, two runs at once; kept
# out of 'crossings' because its three runs take about an hour
crossings-mismatch: $(COSIM)
	mkdir -p $(CROSS)
	echo '$(CROSS_SIM) convert_mm --corner tt -j 2 --out $(CROSS)/mismatch' > $(CROSS)/mismatch.cmd
	date -u +%Y-%m-%dT%H:%MZ > $(CROSS)/mismatch.date
	-$(CROSS_SIM) convert_mm --corner tt -j 2 --out $(CROSS)/mismatch > $(CROSS)/mismatch.log 2>&1
	$(TCLSH) scripts/crossings_doc.tcl

crossings-clean:
	rm -rf $(CROSS)

test: $(COSIM) $(LAYOUTS)
	$(TCLSH) tests/run_all.tcl $(CONFIGS)

clean:
	rm -rf build

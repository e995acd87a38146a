CELLS := crossover_switch capacitor_bank lna lna_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem_home
PYTHON ?= python3
BENCHES := beam cascade noise stability wake steer p1db burst crossover_ron gate_levels bank_admittance

.PHONY: all netlist core-netlist rtl table results check test signoff clean review-feeds FORCE

all: netlist core-netlist rtl

# SCHEMATIC NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(dir $@) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(dir $@) $<
	@test -s $@

# CORE SOURCE FOR LVS AND EXTRACTION
# The drawn core replaces the estimated wire loads of its leaves and of its own level, so they are left out.
core-netlist: build/netlist/shifter_array.spice

build/netlist/shifter_array.spice: build/netlist/crossover_switch.spice build/netlist/capacitor_bank.spice \
  spice/phase_shifter.spice spice/shifter_array.spice
	{ echo "* shifter_array with its leaves, estimated wire loads left out; written by make from the files below"; \
	  cat $^ | grep -v -i -e 'cparasitic' -e '^\.include'; } > $@

# SEQUENCER FOR D_COSIM
RTL_SOURCES := rtl/beam_sequencer.sv rtl/beam_sequencer_cosim.sv

rtl: build/rtl/beam_sequencer_cosim.vvp

build/rtl/beam_sequencer_cosim.vvp: $(RTL_SOURCES) rtl/beam_table.svh
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -I rtl -s beam_sequencer_cosim -o $@ $(RTL_SOURCES)

# BEAM TABLE
table: netlist
	$(PYTHON) tools/beam_table.py

# REVIEW RUNS
review-feeds: all
	$(PYTHON) tools/review_feeds.py

# MAIN JOB: every bench at typical, then the results table
# Each bench is its own target, so make -j runs them side by side. A missed row is a result; a row with
# no figure (a crash, a time-out) or a bench with no table fails the job once the whole table is printed.
CORE_BENCHES := core core_caps
RESULT_TABLES := $(BENCHES:%=build/signoff/pewsteer.sim.%/spec/table.md) \
  $(CORE_BENCHES:%=build/signoff/shifter_array.sim.%/spec/table.md)

results: $(RESULT_TABLES)
	@echo; \
	echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; \
	echo "|---|---|---|---|---|---|---|---|"; \
	for table in $^; do \
	  tail -n +3 $$table 2>/dev/null || echo "| $$table | | | | | | | not measured |"; \
	done | tee build/results.md; \
	! grep -q "not measured" build/results.md

# signoff sim exits non-zero on a missed row, which is judged above, so its status is not used here.
define simulate
@mkdir -p build/results
@rm -f $@
@signoff sim signoff/$(1).toml $* --corner tt > build/results/$(1).$*.log 2>&1; cat build/results/$(1).$*.log
endef

build/signoff/pewsteer.sim.%/spec/table.md: all FORCE
	$(call simulate,pewsteer)

build/signoff/shifter_array.sim.%/spec/table.md: all FORCE
	$(call simulate,shifter_array)

FORCE:

# TESTS AND SIGN-OFF
test: all
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole and at the same time; each log is printed as its run ends.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	$(MAKE) -j$(words $(CONFIGS)) $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%:
	@mkdir -p build
	@signoff run signoff/$*.toml > build/signoff.$*.log 2>&1; status=$$?; cat build/signoff.$*.log; exit $$status

check: test signoff

clean:
	rm -rf build

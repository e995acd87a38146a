CELLS := crossover_switch capacitor_bank lna lna_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem_home
PYTHON ?= python3
BENCHES := beam cascade noise stability wake steer p1db burst sampled crossover_ron gate_levels bank_admittance hbt_voltage core

.PHONY: all netlist core-netlist layout extracted lvs-core rtl table results check tests-then-core test signoff clean review-feeds noise-sweep sweeps crossed-corners power-up FORCE

all: netlist core-netlist layout extracted rtl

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

# DRAWN CORE
# The script writes the core and the slice alone as GDS, the wiring resistance of every RF path, and the
# committed picture doc/shifter_array_layout.png.
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/gds/shifter_array.gds

layout: $(GDS)

$(GDS) build/gds/phase_shifter.gds build/gds/shifter_array_wiring.txt &: layout/shifter_array.py layout/wiring.py \
  layout/inductance.py tools/inductor_parts.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/shifter_array.py

# OWN EXTRACTION FOR PEX
# Magic extracts no isolbox, so the script adds each one drawn. It also joins the fingers of each device,
# which Magic writes one by one and which would slow every transient of the top many times over. The
# slice alone is extracted too, for the beam table. Each netlist also comes as _rc.spice with its wiring
# inductors shorted, since signoff's check of a project extraction takes resistors and capacitors only.
extracted: build/pex/shifter_array.spice build/pex/phase_shifter.spice

build/pex/%_magic.spice: build/gds/%.gds layout/extract.tcl
	@mkdir -p build/pex/$*
	cd build/pex/$* && CELL=$* GDS=$(CURDIR)/$< magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(CURDIR)/layout/extract.tcl > magic.log 2>&1
	mv build/pex/$*/$*_magic.spice $@

build/pex/%.spice: build/pex/%_magic.spice build/netlist/shifter_array.spice layout/extracted_netlist.py \
  build/gds/shifter_array_wiring.txt layout/wiring.py
	$(PYTHON) layout/extracted_netlist.py $* $< build/netlist/shifter_array.spice build/gds/shifter_array_wiring.txt $@ \
	  --without-inductance build/pex/$*_rc.spice

# STAND-IN LVS WITH THE KIT'S KLAYOUT DECK
# The deck reads kit devices by their SPICE letter, so the source's X lines for them are renamed. It
# ties the isolbox's n-ring terminal (I) to nothing but its nBuLay, so that terminal gets a net of its own
# in the source too. The ring's tie stays on the ring's net, so the deck still checks that the ring's
# metal reaches vdd through its rhigh and nothing else.
LVS_DECK := $(KLAYOUT_TECH)/tech/lvs/run_lvs.py

build/lvs/shifter_array.cdl: build/netlist/shifter_array.spice
	@mkdir -p $(dir $@)
	awk '$$1 ~ /^X/ { if ($$6 == "sg13_lv_nmos") $$1 = "M" $$1; \
	  else if ($$5 == "rppd" || $$5 == "rhigh") $$1 = "R" $$1; \
	  else if ($$4 == "cap_cmim") $$1 = "C" $$1; \
	  else if ($$5 == "isolbox") { $$1 = "D" $$1; $$3 = $$1 "_ring" } } { print }' $< > $@

lvs-core: $(GDS) build/lvs/shifter_array.cdl
	rm -rf build/lvs/run
	$(PYTHON) $(LVS_DECK) --layout=$(GDS) --netlist=build/lvs/shifter_array.cdl --run_dir=build/lvs/run \
	  --topcell=shifter_array --run_mode=deep > build/lvs/run.log 2>&1 || true
	@grep -q "Congratulations! Netlists match." build/lvs/run/shifter_array.log \
	  && echo "lvs-core: the kit deck reports a match" \
	  || { grep -h -e "ERROR" -e "Outcome" build/lvs/run.log; echo "lvs-core: no match"; exit 1; }

# SEQUENCER FOR D_COSIM
RTL_SOURCES := rtl/beam_sequencer.sv rtl/beam_sequencer_cosim.sv

rtl: build/rtl/beam_sequencer_cosim.vvp

build/rtl/beam_sequencer_cosim.vvp: $(RTL_SOURCES) rtl/beam_table.svh
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -I rtl -s beam_sequencer_cosim -o $@ $(RTL_SOURCES)

# SEQUENCER FLOW
# The stock ORFS flow to detailed routing in build/flow, then the routed block timed at each corner.
.PHONY: flow

flow: rtl/beam_sequencer.sv rtl/beam_table.svh
	flow/run.sh

# SEQUENCER BENCHES
# The bench drives the model, whose parameters come from the netlists. The reset test needs the RTL only.
.PHONY: sequencer-bench sequencer-reset

sequencer-bench: all
	signoff sim signoff/pewsteer.toml sequencer --corner tt

sequencer-reset:
	signoff sim signoff/pewsteer.toml sequencer_reset --corner tt

# BEAM TABLE
table: all
	$(PYTHON) tools/beam_table.py

# REVIEW RUNS
review-feeds: all
	$(PYTHON) tools/review_feeds.py

# NOISE SWEEP FOR THE DATASHEET
# The noise bench's circuit at tt and ss_hot, every state from 10 to 14 GHz, into build/noise_sweep.csv
noise-sweep: all
	$(PYTHON) tools/noise_sweep.py

# CROSSED CORNERS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI; the record goes
# to doc/crossed_corners.md, misses too.
crossed-corners: all
	$(PYTHON) tools/crossed_corners.py

# FIRST BURST AFTER POWER-UP
# The sampled bench's bursts started from the state that the supplies reach after their rise, outside CI;
# the record goes to doc/power_up.md, misses too.
power-up: all
	$(PYTHON) tools/power_up.py

# MODEL SWEEPS
# Angle and frequency sweeps of the model at every corner, too long for CI; the record goes to
# doc/model_sweeps.md and the plots to doc/, whatever the record holds.
sweeps: all
	$(PYTHON) tools/model_sweeps.py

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

# The unit tests run beside the configurations. The core configuration waits for them, because
# tests/test_lvs_core.py rewrites build/lvs for a while, and that configuration's LVS fault copies it.
AFTER_TESTS := shifter_array
BESIDE_TESTS := $(filter-out $(AFTER_TESTS),$(CONFIGS:signoff/%.toml=%))

check: all
	$(MAKE) -j$(words tests-then-core $(BESIDE_TESTS)) tests-then-core $(BESIDE_TESTS:%=signoff-%)

tests-then-core:
	$(MAKE) test
	$(MAKE) $(AFTER_TESTS:%=signoff-%)

clean:
	rm -rf build

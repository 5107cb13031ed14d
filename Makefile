# danpi build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_V := $(KIT)/libs.ref/sg13g2_stdcell/verilog
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

BUILD := build
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := $(BUILD)/venv

# Run the measurement code and its tests from the project's own environment
export PATH := $(abspath $(VENV))/bin:$(PATH)

CELLS := danpi_integrator danpi_comparator danpi_clkgen
CELL_NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice) $(BUILD)/cells/danpi_core.spice \
  $(BUILD)/cells/danpi_modulator.spice
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(BUILD)/layout/danpi_comparator.gds $(BUILD)/layout/danpi_integrator.gds $(BUILD)/layout/danpi_clkgen.gds \
  $(BUILD)/layout/danpi_core.gds $(BUILD)/layout/danpi_modulator.gds $(BUILD)/layout/danpi_modulator.lef

.PHONY: all python cells schematics rtl layout layout-rules plots crossings records sweep linearity \
  logic flow check test signoff convert clean

all: python cells rtl layout

# Install the measurement package and its test tools
python: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

# Netlist leaf cells
cells: $(CELL_NETLISTS)

# xschem writes the top level with its .subckt lines commented out, so they are
# restored here to make each leaf cell a subcircuit.
$(BUILD)/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(BUILD)/xschem_home/.xschem
	HOME=$(abspath $(BUILD)/xschem_home) xschem -n -s -q -x --tcl 'set undo_type memory' \
	  --rcfile $(XSCHEMRC) -o $(abspath $(BUILD)/xschem_out) $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  $(BUILD)/xschem_out/$*.spice > $@

# The core's schematic carries the two leaf cells it places, for LVS
$(BUILD)/cells/danpi_core.spice: spice/danpi_core.spice $(BUILD)/cells/danpi_comparator.spice \
  $(BUILD)/cells/danpi_integrator.spice
	cat $^ > $@

# The modulator's schematic carries every leaf cell and the core, for LVS.
# The estimated route loads of the hand-written level are left out, because
# the macro's extraction holds the drawn routes instead.
$(BUILD)/cells/danpi_modulator.spice: spice/danpi_modulator.spice $(BUILD)/cells/danpi_clkgen.spice \
  $(BUILD)/cells/danpi_core.spice
	cat $(BUILD)/cells/danpi_clkgen.spice $(BUILD)/cells/danpi_core.spice > $@
	sed -e '/^\.include/d' -e '/^\.subckt danpi_routes/,/^\.ends danpi_routes/d' -e '/^xroute/d' \
	  spice/danpi_modulator.spice >> $@

# Draw the core and the modulator. Magic exits 0 after a failed command, so each script ends by
# writing its GDS and the rule below fails where none was written.
layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 < /dev/null \
	  || { tail -20 $*.log; false; }
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "$@ was not written"; false; }

$(BUILD)/layout/danpi_core.gds: $(BUILD)/layout/danpi_comparator.gds $(BUILD)/layout/danpi_integrator.gds

# The macro's script writes its LEF abstract beside its GDS
$(BUILD)/layout/danpi_modulator.gds: $(BUILD)/layout/danpi_core.gds $(BUILD)/layout/danpi_clkgen.gds
$(BUILD)/layout/danpi_modulator.lef: $(BUILD)/layout/danpi_modulator.gds
	@test -s $@ || { echo "$@ was not written"; false; }

# Crossings of the specification's ranges, run once outside CI. Every run
# keeps its log, failed runs too, and the comparator also runs at the input
# common modes that the integrator presents at slow and fast.
CROSSING_CORNERS := slow_hot fast_hot_low slow_bcs fast_wcs
CROSSING_BENCHES := comparator integrator convert_neg convert_pos
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(CROSSING_BENCHES:%=%.$(corner))) \
  comparator_cm.slow comparator_cm.fast

crossings: $(CROSSING_RUNS:%=$(BUILD)/crossings/%.log)
	@grep -H -e "^[a-z_0-9]* [a-z_]*.*: " -e "exit" $^

$(BUILD)/crossings/comparator_cm.%.log: all
	@mkdir -p $(@D)
	-signoff sim benches/crossings.toml comparator --corner $* --at cm=-0.1,0,0.1 \
	  --out $(BUILD)/crossings/comparator_cm.$* > $@ 2>&1; echo "exit $$?" >> $@

$(BUILD)/crossings/%.log: all
	@mkdir -p $(@D)
	-signoff sim benches/crossings.toml $(basename $*) --corner $(subst .,,$(suffix $*)) \
	  --out $(BUILD)/crossings/$* > $@ 2>&1; echo "exit $$?" >> $@

# Transistor runs too long for CI, each written into doc/records/ with its
# command and date, failures too (the table is in python/danpi/record.py)
RECORD_NAMES := common_mode_high_pos common_mode_high_neg common_mode_low_pos \
  common_mode_low_pos_tight common_mode_low_neg back_to_back charged_high charged_low tight_neg tight_pos

records: $(RECORD_NAMES:%=record-%)

record-%: all
	python3 -m danpi.record run $* --folder $(BUILD)/records

# Conversions over full scale at every corner (benches/sweep.toml), SWEEP_JOBS
# at a time, written into doc/records/sweep.rst. SWEEP_POINTS picks points by
# name pattern (python3 -m danpi.sweep --list names them), and such a trial is
# written under build/sweep instead.
SWEEP_JOBS ?= 2
SWEEP_POINTS ?=

sweep: all
	python3 -m danpi.sweep --jobs $(SWEEP_JOBS) --folder $(BUILD)/sweep \
	  $(if $(SWEEP_POINTS),--points "$(SWEEP_POINTS)" --trial --out $(BUILD)/sweep/trial.rst)

# Code error of the model over the whole input range, with its parameters
# from the block simulations at typical
linearity: all
	@mkdir -p $(BUILD)/records
	rm -rf $(BUILD)/records/model_tt; \
	signoff sim signoff/danpi.toml model --corner tt --out $(BUILD)/records/model_tt \
	  > $(BUILD)/records/model_tt.log 2>&1; \
	command="python3 -m danpi.linearity --params $(BUILD)/records/model_tt/spec/model/tt/model/parameters.txt --vdda 1.2 --folder $(BUILD)/records/linearity"; \
	$$command > $(BUILD)/records/linearity.log 2>&1; status=$$?; \
	python3 -m danpi.record write linearity --title "Linearity of the model at typical" \
	  --command "$$command" --status $$status --log $(BUILD)/records/linearity.log; \
	exit $$status

# Logic bench around the model and reset test on the gate netlist
logic: rtl python
	python3 -m danpi.logic $(BUILD)/logic

# Take the decimator through the stock OpenROAD flow and time it routed
flow:
	python3 flow/run_flow.py

# Pictures for the documents: the drawn core, and the model's spectrum and
# code error from the runs of make linearity, named by PLOT_RUN
PLOT_RUN ?= make linearity
plots: doc/modulator_layout.png doc/model_spectrum.png

doc/model_spectrum.png: $(BUILD)/records/linearity/linearity.csv | python
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check matplotlib
	python3 -m danpi.plots --codes $(BUILD)/records/model_tt/spec/model/tt/model/sine_seed1.codes \
	  --vdda 1.2 --linearity $< --run "$(PLOT_RUN)"

doc/modulator_layout.png: $(BUILD)/layout/danpi_modulator.gds layout/plot_layout.py | python
	python3 layout/plot_layout.py $< $@

# Type out the generated schematics again
schematics:
	python3 cells/draw_schematics.py

# Synthesise the decimator and compile it for d_cosim
rtl: $(BUILD)/rtl/danpi_decimator.vvp

$(BUILD)/rtl/danpi_decimator_synth.v: rtl/danpi_decimator.sv rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(STDCELL_LIB) OUT=$@ yosys -q -c rtl/synth.tcl -l $(BUILD)/rtl/yosys.log

# The cell models come first so that the netlist takes their timescale. Their
# specify blocks draw one "sorry" line per path from iverilog, kept in the log.
$(BUILD)/rtl/danpi_decimator.vvp: $(BUILD)/rtl/danpi_decimator_synth.v
	iverilog -g2012 -s danpi_decimator -o $@ $(STDCELL_V)/sg13g2_udp.v \
	  $(STDCELL_V)/sg13g2_stdcell.v $< 2> $(BUILD)/rtl/iverilog.log \
	  || { cat $(BUILD)/rtl/iverilog.log; false; }

# Unit tests, the own layout rules on the drawn core, then the whole
# sign-off of every configuration. Each step runs even after another one
# failed, and check fails if any did.
check: all
	status=0; python3 -m pytest -q tests || status=1; \
	$(MAKE) layout-rules || status=1; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "check: signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# The kit's LU.b and wide-line spacing rules, measured by the project's own
# scripts on the whole macro, since a configuration of kind analog cannot run
# own decks
layout-rules: $(BUILD)/layout/danpi_modulator.gds
	python3 layout/rules/check.py $< danpi_modulator $(BUILD)/rules

test: check

# One typical 256-cycle conversion
convert: all
	signoff sim signoff/danpi.toml convert_pos --corner tt

clean:
	rm -rf $(BUILD)

# danpi build

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_V := $(KIT)/libs.ref/sg13g2_stdcell/verilog
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

BUILD := build
CELLS := danpi_integrator danpi_comparator danpi_clkgen
CELL_NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)

.PHONY: all cells schematics rtl check test signoff convert clean

all: cells rtl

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

# Unit tests, then the whole sign-off
check: all
	python3 -m pytest -q tests
	signoff run signoff/danpi.toml

test: check

# One typical 256-cycle conversion
convert: all
	signoff sim signoff/danpi.toml convert_pos --corner tt

clean:
	rm -rf $(BUILD)

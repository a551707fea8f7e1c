# didymorect build

PDK        ?= ihp-sg13g2
export PDK
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

RTL        := rtl/search_logic.sv
PRESET     := benches/rtl/search_logic_preset.sv
LOGIC      := build/rtl/search_logic build/rtl/search_logic_preset build/rtl/search_ideal

.PHONY: all netlists logic test search crossed clean

all: netlists logic build/layout/drawn merged

netlists: $(NETLISTS)

logic: $(LOGIC)

# compile the logic for d_cosim and the ideal-plant bench
build/rtl/search_logic: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/search_logic_preset: $(RTL) $(PRESET)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s search_logic_preset $^

build/rtl/search_ideal: $(RTL) $(PRESET) benches/rtl/search_ideal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s search_ideal $^

# netlist one leaf cell
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl '$(XSCHEM_TCL)' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# whole search at typical, with progress
search: all
	tclsh benches/search/demo.tcl

# block benches at the crossed corners, outside CI
crossed: all
	tclsh tests/design/crossed.tcl

# project tests
test: all
	tclsh tests/all.tcl

clean:
	rm -rf build

# drawn core: layout, DRC, LVS and snapshots
include layout/layout.mk

# didymorect build

PDK        ?= ihp-sg13g2
export PDK
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# netlist one leaf cell
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl '$(XSCHEM_TCL)' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

clean:
	rm -rf build

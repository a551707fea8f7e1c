# Core layout targets

LAYOUT_CELLS := comparator trim_dac sample_hold
LAYOUT_GDS   := $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))
LAYOUT_MERGED := $(addprefix build/layout/,$(addsuffix _merged.spice,$(LAYOUT_CELLS)))
comma        := ,
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
RUN_DRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

.PHONY: layout merged
.SECONDARY: $(foreach cell,$(LAYOUT_CELLS),build/layout/$(cell).drc build/layout/$(cell).lvs)

layout: $(addprefix build/layout/,$(addsuffix .png,$(LAYOUT_CELLS)))

# draw and extract every cell in one magic run
# Magic exits with 0 after a script error, so the GDS files are removed first and checked after.
build/layout/drawn: layout/core.tcl
	@mkdir -p build/layout
	rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl
	@for cell in $(LAYOUT_CELLS); do \
		test -s build/layout/$$cell.gds || { echo "magic wrote no $$cell.gds"; exit 1; }; \
	done
	touch $@

# merge the fingers of each extracted cell for the whole circuit
merged: $(LAYOUT_MERGED)

# A device per finger made the whole circuit a third slower a time point.
build/layout/%_merged.spice: build/layout/drawn layout/merge.tcl
	tclsh layout/merge.tcl build/layout/$*_fingers.spice $@

# run the kit's DRC deck on one thread, density is checked on the chip
build/layout/%.drc: build/layout/drawn
	rm -rf build/layout/drc_$*
	python3 $(RUN_DRC) --path=build/layout/$*.gds --topcell=$* --run_dir=build/layout/drc_$* \
		--mp=1 --density_thr=1 --no_density
	touch $@

# compare the extracted netlist with the schematic netlist
build/layout/%.lvs: build/layout/drawn build/netlist/%.spice layout/lvs.tcl
	CELL=$* netgen -batch source layout/lvs.tcl
	touch $@

# write a snapshot of every checked cell
build/layout/%.png: build/layout/%.drc build/layout/%.lvs layout/snapshot.py
	klayout -b -r layout/snapshot.py -rd gds=build/layout/$*.gds -rd png=$@

# picture of the three drawn cells, committed for the README
doc/figures/core_layout.png: build/layout/drawn layout/snapshot.py
	klayout -b -r layout/snapshot.py -rd gds=$(subst $(eval) ,$(comma),$(LAYOUT_GDS)) -rd png=$@ -rd width=800

# DRAWN LEAVES
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := kaistep_dac kaistep_comparator kaistep_driver kaistep_bootstrap kaistep_top_switch kaistep_input_switch

.PHONY: layout layout-png
layout: $(DRAWN:%=build/gds/%.gds)
LEAF_PNGS := $(filter-out kaistep_dac,$(DRAWN))
layout-png: doc/kaistep_dac_layout.png $(LEAF_PNGS:%=doc/%_layout.png)

# Magic returns 0 after a Tcl error in its script, so the GDS is removed first and must exist
# after. Each script ends by printing one line that starts with its cell's name.
build/gds/%.gds: layout/%.tcl layout/paint.tcl layout/matrix.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; echo "layout: $@ was not written"; exit 1; }
	@grep "^$*:" build/gds/$*.log

doc/kaistep_dac_layout.png: layout/plot_dac.py build/gds/kaistep_dac.gds
	$(PYTHON_EXE) layout/plot_dac.py build/gds/kaistep_dac.gds $@

doc/%_layout.png: layout/plot_leaf.py layout/plot_dac.py build/gds/%.gds
	$(PYTHON_EXE) layout/plot_leaf.py build/gds/$*.gds $@

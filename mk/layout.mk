# DAC ARRAY LAYOUT
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
layout: build/gds/kaistep_dac.gds
layout-png: doc/kaistep_dac_layout.png

# Magic returns 0 after a Tcl error in its script, so the GDS is removed first and must exist after.
build/gds/kaistep_dac.gds: layout/kaistep_dac.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/gds/kaistep_dac.log 2>&1 || { cat build/gds/kaistep_dac.log; exit 1; }
	@test -s $@ || { cat build/gds/kaistep_dac.log; echo "layout: $@ was not written"; exit 1; }
	@grep "^kaistep_dac:" build/gds/kaistep_dac.log

doc/kaistep_dac_layout.png: layout/plot_dac.py build/gds/kaistep_dac.gds
	$(PYTHON_EXE) layout/plot_dac.py build/gds/kaistep_dac.gds $@

# Front-end core layout

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

# Draw the front-end core and its schematic for LVS
layout: build/layout/fe_core.gds build/layout/fe_core_lvs.spice

build/layout/fe_core.gds: layout/fe_core.tcl layout/unit_cells.py
	@mkdir -p build/layout
	@rm -f $@
	@echo "magic layout/fe_core.tcl"
	@magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/fe_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@grep -E '^(unit |channel |bipolar |R_PTAT |rows |fe_core |wrote )' build/layout/magic.log
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# Drop the estimated wire loads, because the extracted layout brings its own
build/layout/fe_core_lvs.spice: build/spice/fe_core.spice
	@mkdir -p build/layout
	sed '/ cparasitic /d' $< > $@
	@! grep -q cparasitic $@

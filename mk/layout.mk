# Front-end core layout

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-extracted layout-png

all: layout-extracted

# Draw the front-end core and its schematic for LVS
layout: build/layout/fe_core.gds build/layout/fe_core_lvs.spice

build/layout/fe_core.gds: layout/fe_core.tcl layout/unit_cells.py
	@mkdir -p build/layout
	@rm -f $@
	@echo "magic layout/fe_core.tcl"
	@magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/fe_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@grep -E '^(unit |channel |bipolar |R_PTAT |rows |fe_core |wrote )' build/layout/magic.log
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# The schematic carries no wire loads, because the extracted layout brings its own
build/layout/fe_core_lvs.spice: build/spice/fe_core.spice
	@mkdir -p build/layout
	cp $< $@
	@! grep -q cparasitic $@ || { echo "fe_core's schematic carries wire loads"; exit 1; }

# Simulate the extraction without its shorted dummies
# Drop every device whose terminals are all one net. Zero-bias npn13G2 dummies, with their
# self-heating, stall the operating point, and no shorted device carries current.
# Name each npn13G2 by its group, as the schematic does (Q1-n on q1, Q8-n on q8, QC-n on vbe),
# so that one nodeset line serves both. The dash keeps signoff from rewriting the thermal node
# xcore.xq8-1.t of a drawn cell into xcore.xq8-1_t, as it does for names such as xq8_1.
layout-extracted: netlist build/layout/fe_core_extracted.spice

build/layout/fe_core_extracted.spice: build/layout/fe_core.gds build/layout/fe_core_lvs.spice
	signoff extract signoff/fe_core.toml -D extracted= --out build/layout/extract fe_core
	@awk 'BEGIN { group["q1"] = "Xq1-"; group["q8"] = "Xq8-"; group["vbe"] = "Xqc-" } \
	  /^X/ { n = 0; for (i = 2; i <= NF && $$i !~ /=/; i++) n = i; \
	  same = 1; for (i = 3; i < n; i++) if ($$i != $$2) same = 0; \
	  if (same && n > 3) { dropped++; next } } \
	  /^X[0-9]+ .* npn13g2 / { if (!($$3 in group)) { print "npn13G2 on no known base net: " $$0 > "/dev/stderr"; exit 1 } \
	    $$1 = group[$$3] (++count[$$3]) } { print } \
	  END { print "dropped " dropped + 0 " shorted dummies" > "/dev/stderr" }' \
	  build/extracted/fe_core.spice > $@ || { rm -f $@; exit 1; }
	@echo "npn13G2 named: $$(grep -o '^Xq[18c]-' $@ | sort | uniq -c | tr '\n' ' ')"
	@test "$$(grep -c '^Xq1-' $@) $$(grep -c '^Xq8-' $@) $$(grep -c '^Xqc-' $@)" = "4 32 8" || { echo "npn13G2 groups are not 4, 32 and 8"; exit 1; }

# Picture of the layout, which make datasheet titles into doc/
layout-png: build/layout/fe_core_layout.png

build/layout/fe_core_layout.png: build/layout/fe_core.gds layout/fe_core_png.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/fe_core_png.py \
	  -rd gds=$< -rd png=$@ \
	  -rd layers=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

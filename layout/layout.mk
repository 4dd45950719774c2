# drawn blocks: layouts, LVS schematics and extracted netlists with the isolbox wells
CORE_LEAVES := build/netlist/ibuf.spice build/netlist/cmp.spice build/netlist/integ.spice
CORE_TOP := spice/core.spice
# The kit's PCell library writes a preprocessed module to a fixed name in the temporary folder and
# removes it once loaded, so two KLayout runs at once (signoff builds its faults side by side) can
# lose it; each checkout gives its KLayout runs a temporary folder of its own.
KLAYOUT_TMP := $(abspath build/klayout-tmp)
KLAYOUT := mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2
DRAWN := bias tz zcomp zpair obuf gsw rnet integ
POSNULL_NETLISTS := $(CORE_LEAVES) $(CORE_TOP) build/netlist/bias.spice build/netlist/tz.spice \
	build/netlist/zcomp.spice build/netlist/obuf.spice build/netlist/gsw.spice cells/rnet.spice spice/posnull.spice
POSNULL_SCRIPTS := layout/posnull.py layout/core.py layout/bias.py layout/tz.py layout/zcomp.py \
	layout/obuf.py layout/gsw.py layout/rnet.py layout/rows.py layout/stacks.py

.PHONY: core-layout leaf-layouts posnull-layout wire-extraction layouts wiring kit-rules layout-picture

core-layout: build/gds/core.gds build/netlist/core_lvs.spice build/extracted/core_wellcaps.spice
leaf-layouts: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/netlist/%_lvs.spice) build/extracted/obuf_wellcaps.spice
posnull-layout: build/gds/posnull.gds build/netlist/posnull_lvs.spice build/extracted/posnull_wellcaps.spice
wire-extraction: build/extracted/rc/posnull_wellcaps.spice
layouts: core-layout leaf-layouts posnull-layout wire-extraction

# make signoff runs every configuration, so every drawn block first
signoff: layouts

build/gds/core.gds build/gds/core_isolbox.txt &: layout/core.py layout/rows.py layout/stacks.py
	$(KLAYOUT) -r layout/core.py

build/gds/integ.gds: layout/integ.py layout/core.py layout/rows.py layout/stacks.py
	$(KLAYOUT) -r layout/integ.py

build/gds/obuf.gds build/gds/obuf_isolbox.txt &: layout/obuf.py layout/rows.py
	$(KLAYOUT) -r layout/obuf.py

build/gds/%.gds: layout/%.py layout/rows.py layout/stacks.py
	$(KLAYOUT) -r $<

build/gds/posnull.gds build/gds/posnull_isolbox.txt build/gds/posnull_pins.txt &: $(POSNULL_SCRIPTS) \
		$(POSNULL_NETLISTS)
	$(KLAYOUT) -r layout/posnull.py

# LVS schematics, less isolbox and wire-load lines
build/netlist/core_lvs.spice: layout/lvs_netlist.py $(CORE_LEAVES) $(CORE_TOP)
	python3 layout/lvs_netlist.py $@ $(CORE_LEAVES) $(CORE_TOP)

build/netlist/rnet_lvs.spice: layout/lvs_netlist.py cells/rnet.spice
	python3 layout/lvs_netlist.py $@ cells/rnet.spice --top rnet

build/netlist/posnull_lvs.spice: layout/lvs_netlist.py $(POSNULL_NETLISTS)
	python3 layout/lvs_netlist.py $@ $(POSNULL_NETLISTS) --top posnull

build/netlist/%_lvs.spice: layout/lvs_netlist.py build/netlist/%.spice
	python3 layout/lvs_netlist.py $@ build/netlist/$*.spice --top $*

# Magic's netlist, then the wells that it leaves out; the wells variables let extract run before
# the wells netlists exist
build/extracted/core_wells.spice build/extracted/core_wellcaps.spice &: build/gds/core.gds \
		build/netlist/core_lvs.spice layout/add_wells.py signoff/core.toml
	signoff extract signoff/core.toml core -D wells= --out build/layout/extract
	python3 layout/add_wells.py build/extracted/core.spice build/gds/core_isolbox.txt \
		build/extracted/core_wells.spice --capacitors build/extracted/core_wellcaps.spice \
		--schematic $(CORE_LEAVES) $(CORE_TOP) --node INN EP VC

build/extracted/obuf_wells.spice build/extracted/obuf_wellcaps.spice &: build/gds/obuf.gds \
		build/gds/obuf_isolbox.txt build/netlist/obuf_lvs.spice layout/add_wells.py signoff/posnull.toml
	signoff extract signoff/posnull.toml obuf -D obuf_wells= -D posnull_wells= --out build/layout/extract_obuf
	python3 layout/add_wells.py build/extracted/obuf.spice build/gds/obuf_isolbox.txt \
		build/extracted/obuf_wells.spice --capacitors build/extracted/obuf_wellcaps.spice \
		--schematic build/netlist/obuf.spice --top obuf --node Z OUT

build/extracted/posnull_wells.spice build/extracted/posnull_wellcaps.spice &: build/gds/posnull.gds \
		build/gds/posnull_isolbox.txt build/netlist/posnull_lvs.spice layout/add_wells.py signoff/posnull.toml
	signoff extract signoff/posnull.toml posnull -D obuf_wells= -D posnull_wells= --out build/layout/extract_posnull
	python3 layout/add_wells.py build/extracted/posnull.spice build/gds/posnull_isolbox.txt \
		build/extracted/posnull_wells.spice --capacitors build/extracted/posnull_wellcaps.spice \
		--schematic $(POSNULL_NETLISTS) --top posnull --node Z INN OUT

# the same drawing extracted with wire resistance, for signoff/amplifier.toml and the path figures
build/extracted/rc/posnull_wells.spice build/extracted/rc/posnull_wellcaps.spice &: build/gds/posnull.gds \
		build/gds/posnull_isolbox.txt build/netlist/posnull_lvs.spice layout/add_wells.py signoff/amplifier.toml
	signoff extract signoff/amplifier.toml posnull -D wells= -D obuf_wells= --out build/layout/extract_rc \
		--to build/extracted/rc
	python3 layout/add_wells.py build/extracted/rc/posnull.spice build/gds/posnull_isolbox.txt \
		build/extracted/rc/posnull_wells.spice --capacitors build/extracted/rc/posnull_wellcaps.spice \
		--schematic $(POSNULL_NETLISTS) --top posnull --node Z INN OUT

# wiring capacitance of Z, INN and OUT in the whole amplifier against the leaves' own
build/extracted/leaves.stamp: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/netlist/%_lvs.spice) signoff/posnull.toml
	signoff extract signoff/posnull.toml tz zcomp gsw rnet -D obuf_wells= -D posnull_wells= \
		--out build/layout/extract_leaves
	touch $@

wiring: build/extracted/posnull_wellcaps.spice build/extracted/core_wellcaps.spice \
		build/extracted/obuf_wellcaps.spice build/extracted/leaves.stamp layout/wiring.py \
		build/extracted/rc/posnull_wellcaps.spice layout/paths.py
	python3 layout/wiring.py build/extracted
	python3 layout/paths.py build/extracted/rc/posnull_wellcaps.spice

# kit rule measurement of the drawn blocks
kit-rules: build/gds/core.gds build/gds/posnull.gds layout/kit_rules.py
	@mkdir -p build/layout
	@status=0; for block in core posnull; do \
		python3 layout/kit_rules.py build/gds/$$block.gds $$block || status=1; done \
		> build/layout/kit_rules.txt 2>&1; cat build/layout/kit_rules.txt; exit $$status

layout-picture: doc/core_layout.png doc/posnull_layout.png

# committed pictures, made by layout/picture.py
doc/core_layout.png: build/gds/core.gds layout/picture.py
	python3 layout/picture.py build/gds/core.gds $@ --top core

doc/posnull_layout.png: build/gds/posnull.gds layout/picture.py
	python3 layout/picture.py build/gds/posnull.gds $@ --top posnull

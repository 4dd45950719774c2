# core layout, its LVS schematic and its extracted netlist with the isolbox wells
CORE_LEAVES := build/netlist/ibuf.spice build/netlist/cmp.spice build/netlist/integ.spice
CORE_TOP := spice/core.spice
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2

.PHONY: core-layout kit-rules layout-picture

core-layout: build/gds/core.gds build/netlist/core_lvs.spice build/extracted/core_wellcaps.spice

# make signoff runs signoff/core.toml too
signoff: core-layout

build/gds/core.gds build/gds/core_isolbox.txt &: layout/core.py
	$(KLAYOUT) -r layout/core.py

build/netlist/core_lvs.spice: layout/lvs_netlist.py $(CORE_LEAVES) $(CORE_TOP)
	python3 layout/lvs_netlist.py $@ $(CORE_LEAVES) $(CORE_TOP)

# Magic's netlist, then the wells that it leaves out; wells= lets extract run before the wells netlist exists
build/extracted/core_wells.spice build/extracted/core_wellcaps.spice &: build/gds/core.gds \
		build/netlist/core_lvs.spice layout/add_wells.py signoff/core.toml
	signoff extract signoff/core.toml core -D wells= --out build/layout/extract
	python3 layout/add_wells.py build/extracted/core.spice build/gds/core_isolbox.txt \
		build/extracted/core_wells.spice --capacitors build/extracted/core_wellcaps.spice \
		--schematic $(CORE_LEAVES) $(CORE_TOP) --node INN EP VC

# kit rule measurement and layout picture of the drawn core
kit-rules: build/gds/core.gds layout/kit_rules.py
	@mkdir -p build/layout
	@python3 layout/kit_rules.py build/gds/core.gds core > build/layout/kit_rules.txt 2>&1; \
		status=$$?; cat build/layout/kit_rules.txt; exit $$status

layout-picture: doc/core_layout.png

# committed picture, made by layout/picture.py
doc/core_layout.png: build/gds/core.gds layout/picture.py
	python3 layout/picture.py build/gds/core.gds $@ --top core

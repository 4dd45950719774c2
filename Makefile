# posnull build and verification
CELLS := bias ibuf tz zcomp zpair obuf cmp integ gsw
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/posnull.toml
BENCH ?= func
CORNER ?= tt

.PHONY: all setup netlists sim signoff test checks clean

all: netlists

# packages from Debian and PyPI; the EDA tools (ngspice, xschem, signoff) come with the machine
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	@for tool in ngspice xschem signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT has no ihp-sg13g2" >&2; exit 1; }
	if ! command -v patch >/dev/null || ! command -v rsync >/dev/null; then \
		apt-get update -qq && apt-get install -y -qq patch rsync; fi
	python3 -m pip install -q -r requirements.txt
	touch $@

netlists: build/setup.stamp $(NETLISTS) cells/rnet.spice

build/netlist/%.spice: cells/%.sch cells/%.sym cells/netlist.sh
	@mkdir -p build/netlist
	cells/netlist.sh $< $@

# committed output of the generator; tests check that the two agree
cells/rnet.spice: cells/rnet.py
	python3 cells/rnet.py $@

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every configuration in signoff/, then the open items
signoff: netlists
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; grep -v '^#' signoff/pending; exit $$status

test: build/setup.stamp
	python3 -m pytest -q tests

# one-off checks of the kit's models, results in build/checks
checks: netlists
	@mkdir -p build/checks
	signoff sim checks/checks.toml junctions --corner tt | tee build/checks/junctions.txt
	signoff sim checks/checks.toml rppd_noise --corner tt | tee build/checks/rppd_noise.txt

clean:
	rm -rf build

-include review/review.mk
-include layout/layout.mk
-include doc/datasheet.mk

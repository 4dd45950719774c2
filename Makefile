# posnull build and verification
CELLS := bias ibuf tz obuf cmp integ gsw
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/posnull.toml
BENCH ?= func
CORNER ?= tt

.PHONY: all netlists rnet sim signoff test checks clean

all: netlists

netlists: $(NETLISTS) cells/rnet.spice

build/netlist/%.spice: cells/%.sch cells/%.sym cells/netlist.sh
	@mkdir -p build/netlist
	cells/netlist.sh $< $@

# committed output of the generator; tests check that the two agree
cells/rnet.spice: cells/rnet.py
	python3 cells/rnet.py $@

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists
	signoff run $(CONFIG)

test:
	python3 -m pytest -q tests

# one-off checks of the kit's models, results in build/checks
checks: netlists
	@mkdir -p build/checks
	signoff sim checks/checks.toml junctions --corner tt | tee build/checks/junctions.txt
	signoff sim checks/checks.toml rppd_noise --corner tt | tee build/checks/rppd_noise.txt

clean:
	rm -rf build

-include review/review.mk

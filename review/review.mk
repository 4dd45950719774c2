# Design-review and crossing runs on the schematic, kept out of CI

# Included ahead of the Makefile's own targets, this file would otherwise set the default goal
REVIEW_DEFAULT_GOAL := $(.DEFAULT_GOAL)

REVIEW_JOBS ?= 2

# R3 keeps mismatch in cmp and integ only
REVIEW_FROZEN := bias ibuf tz obuf gsw
REVIEW_KEPT := cmp integ
REVIEW_NETLISTS := $(foreach cell,$(REVIEW_FROZEN) $(REVIEW_KEPT) rnet,build/review/netlist/$(cell).spice)

# signoff run on review/NAME.toml. Its output, report, table and values go to review/results
# whatever the verdict, and the status is signoff's, or a failure when a file is missing.
define review_run
( rm -f review/results/$(1).txt review/results/$(1).json review/results/$(1).md review/results/$(1).csv; \
  mkdir -p review/results; \
  signoff run review/$(1).toml -j $(REVIEW_JOBS) >review/results/$(1).txt 2>&1; status=$$?; \
  cat review/results/$(1).txt; \
  cp build/signoff/$(1)/report.json review/results/$(1).json || status=1; \
  cp build/signoff/$(1)/spec/table.md review/results/$(1).md || status=1; \
  cp build/signoff/$(1)/spec/values.csv review/results/$(1).csv || status=1; \
  exit $$status )
endef

.PHONY: review crossings

review: netlists $(REVIEW_NETLISTS)
	@status=0; \
	$(call review_run,review) || status=1; \
	$(call review_run,review_r3) || status=1; \
	exit $$status

crossings: netlists
	@$(call review_run,crossings)

$(REVIEW_FROZEN:%=build/review/netlist/%.spice): build/review/netlist/%.spice: build/netlist/%.spice review/freeze_mismatch.py
	@mkdir -p $(@D)
	python3 review/freeze_mismatch.py $< $@

build/review/netlist/rnet.spice: cells/rnet.spice review/freeze_mismatch.py
	@mkdir -p $(@D)
	python3 review/freeze_mismatch.py $< $@

$(REVIEW_KEPT:%=build/review/netlist/%.spice): build/review/netlist/%.spice: build/netlist/%.spice
	@mkdir -p $(@D)
	cp $< $@

.DEFAULT_GOAL := $(REVIEW_DEFAULT_GOAL)

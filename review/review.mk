# Design-review runs (R1 to R8), kept out of CI. Each writes review/results/RN.txt.

# Included ahead of the Makefile's own targets, this file would otherwise set the default goal
REVIEW_DEFAULT_GOAL := $(.DEFAULT_GOAL)

REVIEW_SIM := review/sim.sh

# R3 keeps mismatch in cmp and integ only
REVIEW_FROZEN := bias ibuf tz obuf gsw
REVIEW_KEPT := cmp integ
REVIEW_NETLISTS := $(foreach cell,$(REVIEW_FROZEN) $(REVIEW_KEPT) rnet,build/review/netlist/$(cell).spice)

.PHONY: review review-r1 review-r2 review-r3 review-r4 review-r5 review-r6 review-r7 review-r8 review-s1

review: review-r1 review-r2 review-r3 review-r4 review-r5 review-r6 review-r7 review-r8 review-s1

# servo range with the loop broken at VC
review-r1:
	$(REVIEW_SIM) start R1
	$(REVIEW_SIM) run R1 r1 range sf_hot,fs_cold
	$(REVIEW_SIM) done R1

# settling and servo loop at the slow and fast skews
review-r2:
	$(REVIEW_SIM) start R2
	$(REVIEW_SIM) run R2 r2 "settle servo" sf_hot,fs_cold
	$(REVIEW_SIM) done R2

# offset with mismatch in cmp and integ only, then in every device
review-r3: $(REVIEW_NETLISTS)
	$(REVIEW_SIM) start R3
	$(REVIEW_SIM) run R3 r3.local offset tt --samples 30 \
	    -D netlists=build/review/netlist -D rnet=build/review/netlist/rnet.spice
	$(REVIEW_SIM) mismatch R3 r3.local frozen
	$(REVIEW_SIM) sigma R3 r3.local offset vos_mv 30
	$(REVIEW_SIM) run R3 r3.all offset tt --samples 30
	$(REVIEW_SIM) mismatch R3 r3.all full
	$(REVIEW_SIM) sigma R3 r3.all offset vos_mv 30
	$(REVIEW_SIM) done R3

$(REVIEW_FROZEN:%=build/review/netlist/%.spice): build/review/netlist/%.spice: build/netlist/%.spice review/freeze_mismatch.py
	@mkdir -p $(@D)
	python3 review/freeze_mismatch.py $< $@

build/review/netlist/rnet.spice: cells/rnet.spice review/freeze_mismatch.py
	@mkdir -p $(@D)
	python3 review/freeze_mismatch.py $< $@

$(REVIEW_KEPT:%=build/review/netlist/%.spice): build/review/netlist/%.spice: build/netlist/%.spice
	@mkdir -p $(@D)
	cp $< $@

# Z mirror poles and closed-loop peaking
review-r4:
	$(REVIEW_SIM) start R4
	$(REVIEW_SIM) run R4 r4.tz tz_ac ff_hot
	$(REVIEW_SIM) run R4 r4.ac ac ff_hot,fs_cold
	$(REVIEW_SIM) run R4 r4.diodes diodes tt,ss_cold,ff_hot,sf_hot,fs_cold
	$(REVIEW_SIM) done R4

# obuf saturation margins over the output swing
review-r5:
	$(REVIEW_SIM) start R5
	$(REVIEW_SIM) run R5 r5 obuf_sweep ss_cold,sf_hot
	$(REVIEW_SIM) done R5

# output pole with the gain switches, and gain error at gains 10 and 50
review-r6:
	$(REVIEW_SIM) start R6
	$(REVIEW_SIM) run R6 r6.obuf obuf_ac ss_cold
	$(REVIEW_SIM) run R6 r6.gain gain ss_cold
	$(REVIEW_SIM) done R6

# recovery from output overload, integrator not held
review-r7:
	$(REVIEW_SIM) start R7
	$(REVIEW_SIM) run R7 r7 overrange tt,ss_cold
	$(REVIEW_SIM) done R7

# supply current at the skews, from a transient and at the operating point
review-r8:
	$(REVIEW_SIM) start R8
	$(REVIEW_SIM) run R8 r8 "power idd" sf_hot,fs_cold
	$(REVIEW_SIM) done R8

# power-up at gain 100 with the raw offset clipping the output, no clip hold
review-s1:
	$(REVIEW_SIM) start S1
	$(REVIEW_SIM) run S1 s1 powerup100 tt,sf_hot,fs_cold
	$(REVIEW_SIM) done S1

.DEFAULT_GOAL := $(REVIEW_DEFAULT_GOAL)

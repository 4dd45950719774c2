# datasheet plots and tables, from the last sign-off run of posnull (make signoff first)
DATASHEET_RUN ?= build/signoff/posnull

.PHONY: datasheet

datasheet: build/setup.stamp
	python3 doc/plots.py $(DATASHEET_RUN)

# kit rule measurement and layout picture of the drawn core (build/gds/core.gds is built elsewhere)
.PHONY: kit-rules layout-picture

kit-rules: build/gds/core.gds layout/kit_rules.py
	@mkdir -p build/layout
	@python3 layout/kit_rules.py build/gds/core.gds core > build/layout/kit_rules.txt 2>&1; \
		status=$$?; cat build/layout/kit_rules.txt; exit $$status

layout-picture: doc/core_layout.png

# committed picture, made by layout/picture.py
doc/core_layout.png: build/gds/core.gds layout/picture.py
	python3 layout/picture.py build/gds/core.gds $@ --top core

KIT ?= sky130
PYTHON ?= python3
PHERAIL ?= $(PYTHON) -m pherail.cli
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup prims test prims-sky130

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"

prims: prims-$(KIT)

# SKY130 CELLS SIGNED OFF IN signoff/prims_sky130.toml
# The last one is as wide as the latch-up reach of its tap row allows.
prims-sky130:
	$(PHERAIL) prim array --kit sky130 --dev pfet_01v8_hvt --fingers 40 --w 5 --l 0.15
	$(PHERAIL) prim array --kit sky130 --dev nfet_01v8 --fingers 8 --w 2 --l 0.15
	$(PHERAIL) prim array --kit sky130 --dev nfet_01v8_lvt --fingers 2 --w 1 --l 0.35
	$(PHERAIL) prim array --kit sky130 --dev pfet_01v8_lvt --fingers 2 --w 2 --l 0.35
	$(PHERAIL) prim array --kit sky130 --dev pfet_01v8 --fingers 4 --w 13.48 --l 0.15

prims-%:
	@echo "make prims: no primitives are drawn for kit $* yet"; exit 2

# Every step runs even after a failure, and the exit status is kept for the end.
test: setup
	$(MAKE) prims KIT=sky130
	@status=0; \
	$(PYTHON) -m pytest -q -p no:cacheprovider || status=1; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "== array_ron at ff on libs.tech/ngspice, standing in for the tool row"; \
	signoff extract signoff/prims_sky130.toml > /dev/null && \
		$(PYTHON) -m pherail.checks.array_ron --corners ff || status=1; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

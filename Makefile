# howlgen: layouts by Magic in batch, tests and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
MAGIC ?= magic
KITS := sky130 sg13g2

sky130_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
sky130_PAIRS := pair_cc_n pair_cc_p
sg13g2_PAIRS :=

PAIRS := $(foreach kit,$(KITS),$(foreach cell,$($(kit)_PAIRS),build/$(kit)/$(cell).gds))
LAYOUT_SOURCES := $(wildcard layout/*.tcl layout/lib/*.tcl layout/prim/*.tcl layout/kit/*.tcl)

SIZING_KITS := sky130 sg13g2
BIAS ?= ideal

.PHONY: all test clean sizing attempts $(KITS)

all: $(KITS)

sky130: $(filter build/sky130/%,$(PAIRS))

# the SG13G2 kit file and cells come later; nothing to draw yet
sg13g2:
	@echo "sg13g2: no cells yet (see signoff/pending)"

# pair test cells
build/%.gds: netlist/%.spice layout/tests/pair_cc.tcl $(LAYOUT_SOURCES)
	@mkdir -p $(dir $@)
	HOWLGEN_KIT=$(word 2,$(subst /, ,$@)) HOWLGEN_CELL=$(basename $(notdir $@)) \
	HOWLGEN_SCRIPT=layout/tests/pair_cc.tcl HOWLGEN_OUT=$(basename $@) \
	$(MAGIC) -dnull -noconsole -rcfile $($(word 2,$(subst /, ,$@))_RC) layout/build.tcl < /dev/null \
		> $(basename $@).log 2>&1 || { cat $(basename $@).log; exit 1; }
	@test -s $@

# every stage runs, and the pending list is printed, even when an earlier one fails
test: all
	@status=0; \
	echo "== pytest"; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for config in $(foreach kit,$(KITS),signoff/opamp_$(kit).toml); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== cell sizes"; \
	$(PYTHON) tools/cell_size.py $(PAIRS) || status=1; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# core sizing report and tolerance table of each kit, doc/sizing_KIT.md and sizing/tolerance_KIT.csv
sizing:
	@for kit in $(SIZING_KITS); do $(PYTHON) -m sizing $$kit --bias $(BIAS) || exit 1; done

# recorded sizing attempts of the SG13G2 core, run again into doc/gain_sg13g2.md
attempts:
	$(PYTHON) -m sizing.attempts sg13g2

clean:
	rm -rf build .pytest_cache

# howlgen: layouts by Magic in batch, tests and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
MAGIC ?= magic
KITS := sky130 sg13g2

sky130_TECH := sky130A
sky130_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
sky130_PAIRS := pair_cc_n pair_cc_p
sg13g2_PAIRS :=

LAYOUT_SOURCES := $(wildcard layout/*.tcl layout/lib/*.tcl layout/prim/*.tcl layout/kit/*.tcl)

.PHONY: all test clean $(KITS) pytest signoff

all: $(KITS)

sky130: $(foreach cell,$(sky130_PAIRS),build/sky130/$(cell).gds)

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

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; \
	for config in signoff/opamp_sky130.toml signoff/opamp_sg13g2.toml; do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build .pytest_cache

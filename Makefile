# howlgen: layouts by Magic in batch, tests and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
VENV := .venv
PYTHON ?= $(VENV)/bin/python
MAGIC ?= magic
XSCHEM ?= xschem
KITS := sky130 sg13g2

sky130_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
sg13g2_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
sky130_PAIRS := pair_cc_n pair_cc_p pair_cc_load pair_cc_sink pair_cc_small
sg13g2_PAIRS := pair_cc_n pair_cc_p pair_cc_load pair_cc_sink pair_cc_small

sky130_MIRRORS := mirror_ratio8 mirror_bias mirror_pmos
sg13g2_MIRRORS := mirror_ratio8 mirror_bias mirror_pmos

sky130_MIMS := mim_cc mim_ratio
sg13g2_MIMS := mim_cc mim_ratio

PAIRS := $(foreach kit,$(KITS),$(foreach cell,$($(kit)_PAIRS),build/$(kit)/$(cell).gds))
MIRRORS := $(foreach kit,$(KITS),$(foreach cell,$($(kit)_MIRRORS),build/$(kit)/$(cell).gds))
MIMS := $(foreach kit,$(KITS),$(foreach cell,$($(kit)_MIMS),build/$(kit)/$(cell).gds))
# the mirrors' devices as plain rows, drawn for their area only
ROWS := $(MIRRORS:.gds=_rows.gds)
LAYOUT_SOURCES := $(wildcard layout/*.tcl layout/lib/*.tcl layout/prim/*.tcl layout/kit/*.tcl)

BENCHES := $(foreach kit,$(KITS),$(patsubst bench/$(kit)/%.sch,build/$(kit)/bench/%.spice,$(wildcard bench/$(kit)/*.sch)))
XSCHEM_SOURCES := xschem/xschemrc $(wildcard xschem/*.sym)

SIZING_KITS := sky130 sg13g2
BIAS ?= real

KLAYOUT ?= klayout
LVS_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs
SG13G2_NETLIST ?= netlist/sg13g2
SG13G2_LVS_RUNS ?= build/sg13g2/lvs_klayout
LVS_KLAYOUT = $(PYTHON) tools/lvs_klayout.py --deck $(LVS_DECK) --klayout $(KLAYOUT) --layouts build/sg13g2 \
	--netlists $(SG13G2_NETLIST) --runs $(SG13G2_LVS_RUNS) $(sg13g2_PAIRS) $(sg13g2_MIRRORS) $(sg13g2_MIMS)
GUARD_RING = $(PYTHON) checks/guard_ring.py $(PAIRS) $(MIRRORS)

.PHONY: all test clean sizing attempts venv lvs-klayout guard-ring $(KITS)

# make alone builds every layout and testbench deck of both kits
.DEFAULT_GOAL := all

# The Python packages of requirements.txt go into .venv, made again whenever requirements.txt is newer than the
# mark that the last install left. This is the one set-up path: .ci/run calls it through make test. A PYTHON given
# on the command line is used as it is, without the venv.
VENV_DONE := $(VENV)/installed
SETUP := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV_DONE))

venv: $(VENV_DONE)

$(VENV_DONE): requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

all: $(KITS)

sky130: $(filter build/sky130/%,$(PAIRS) $(MIRRORS) $(ROWS) $(MIMS) $(BENCHES))

sg13g2: $(filter build/sg13g2/%,$(PAIRS) $(MIRRORS) $(ROWS) $(MIMS) $(BENCHES))

# test cells, each drawn from its schematic by its primitive's script under layout/tests
define DRAW
	@mkdir -p $(dir $@)
	HOWLGEN_KIT=$(word 2,$(subst /, ,$@)) HOWLGEN_CELL=$(basename $(notdir $@)) \
	HOWLGEN_SCRIPT=$(1) HOWLGEN_OUT=$(basename $@) \
	$(MAGIC) -dnull -noconsole -rcfile $($(word 2,$(subst /, ,$@))_RC) layout/build.tcl < /dev/null \
		> $(basename $@).log 2>&1 || { cat $(basename $@).log; exit 1; }
	@test -s $@
endef

$(PAIRS): build/%.gds: netlist/%.spice layout/tests/pair_cc.tcl $(LAYOUT_SOURCES)
	$(call DRAW,layout/tests/pair_cc.tcl)

$(MIRRORS): build/%.gds: netlist/%.spice layout/tests/mirror_array.tcl $(LAYOUT_SOURCES)
	$(call DRAW,layout/tests/mirror_array.tcl)

$(ROWS): build/%_rows.gds: netlist/%.spice layout/tests/mirror_rows.tcl $(LAYOUT_SOURCES)
	$(call DRAW,layout/tests/mirror_rows.tcl)

$(MIMS): build/%.gds: netlist/%.spice layout/tests/mim_array.tcl $(LAYOUT_SOURCES)
	$(call DRAW,layout/tests/mim_array.tcl)

# the kit's KLayout LVS deck on every SG13G2 cell, beside signoff's own LVS; SG13G2_NETLIST names another folder
# of CELL.spice to judge the same layouts against
lvs-klayout: $(filter build/sg13g2/%,$(PAIRS) $(MIRRORS) $(MIMS)) \
		$(foreach cell,$(sg13g2_PAIRS) $(sg13g2_MIRRORS) $(sg13g2_MIMS),$(SG13G2_NETLIST)/$(cell).spice) $(SETUP)
	$(LVS_KLAYOUT)

# closed tap ring of the right type, with its contacts and metal, round every pair and mirror cell of both kits
guard-ring: $(PAIRS) $(MIRRORS) $(SETUP)
	$(GUARD_RING)

# testbench decks of each kit
# xschem fails without a writable HOME and keeps its recent files there, so it gets a scratch one under build.
# A symbol it can't find only leaves an IS MISSING comment in the deck, so that comment fails the rule.
define BENCH_RULE
build/$(1)/bench/%.spice: bench/$(1)/%.sch $(XSCHEM_SOURCES)
	@mkdir -p $$(dir $$@) build/xschem_home
	HOME=$(CURDIR)/build/xschem_home DISPLAY= PDK_ROOT=$(PDK_ROOT) \
	$(XSCHEM) -n -s -q -x -r --rcfile xschem/xschemrc -o $$(dir $$@) -N $$(notdir $$@) $$< \
		> $$(basename $$@).log 2>&1 || { cat $$(basename $$@).log; exit 1; }
	@! grep -n 'IS MISSING' $$@ || { rm -f $$@; exit 1; }
endef
$(foreach kit,$(KITS),$(eval $(call BENCH_RULE,$(kit))))

# pytest spreads its cases over the cores (PYTEST_WORKERS, auto by default), each worker with its own copies of what
# it builds, and the KLayout LVS runs beside it, with its output kept in build/test/ and printed whole once pytest
# ends. The two signoff runs then follow each other. They can't run side by side, since each fault of a run is planted
# in a copy of the project with its build/ folder, which takes in the other run's build/signoff/NAME/ while that run
# is writing it. Nothing else may write into the project while a signoff run copies it, so the LVS ends first.
# Every stage runs, and the pending list is printed, even when an earlier one fails. The KLayout LVS and guard-ring
# stages run the commands of their targets, not make itself, since make -n would run a recipe that calls $(MAKE).
PYTEST_WORKERS ?= auto
TEST_OUT := build/test

test: all $(SETUP)
	@status=0; \
	mkdir -p $(TEST_OUT); \
	$(LVS_KLAYOUT) > $(TEST_OUT)/lvs_klayout.out 2>&1 & lvs=$$!; \
	echo "== pytest"; \
	$(PYTHON) -m pytest -q -n $(PYTEST_WORKERS) --dist loadgroup tests || status=1; \
	echo "== make lvs-klayout"; \
	wait $$lvs || status=1; \
	cat $(TEST_OUT)/lvs_klayout.out; \
	for config in $(foreach kit,$(KITS),signoff/opamp_$(kit).toml); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== guard ring"; \
	$(GUARD_RING) || status=1; \
	echo "== cell sizes"; \
	$(PYTHON) tools/cell_size.py $(PAIRS) $(MIRRORS) $(ROWS) $(MIMS) || status=1; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# core sizing report and tolerance table of each kit, doc/sizing_KIT.md and sizing/tolerance_KIT.csv; with
# BIAS=real the rows are run again on the kit's bias block, where that block exists
sizing: $(SETUP)
	@for kit in $(SIZING_KITS); do \
		bias=$(BIAS); \
		if [ $$bias = real ] && [ ! -f netlist/$$kit/bias.spice ]; then \
			echo "sizing: $$kit has no bias block yet, so its core runs on the ideal reference only"; bias=ideal; \
		fi; \
		$(PYTHON) -m sizing $$kit --bias $$bias || exit 1; \
	done

# recorded sizing attempts of the SG13G2 core, run again into doc/gain_sg13g2.md
attempts: $(SETUP)
	$(PYTHON) -m sizing.attempts sg13g2

# each kit's bias block alone against its core's law and tolerance, doc/bias_KIT.md; KIT=sg13g2 runs one kit
BIAS_KITS := $(or $(KIT),$(KITS))
.PHONY: bias-study
bias-study: $(foreach kit,$(BIAS_KITS),build/$(kit)/bench/startup.spice) $(SETUP)
	@for kit in $(BIAS_KITS); do \
		$(PYTHON) -m sizing.bias $$kit || exit 1; \
	done

clean:
	rm -rf build .pytest_cache

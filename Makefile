# ============================================================================
# Makefile: build every cell, run the tests and sign-off
# ============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
KLAYOUT  ?= klayout

export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# numpy's BLAS would otherwise spread over every core beside the simulations
export OPENBLAS_NUM_THREADS := 1

CELLS   := $(basename $(notdir $(wildcard params/*.py)))
PASSIVE := $(filter res_% cap_%,$(CELLS))
SOURCES := $(wildcard goose_bias/*.py goose_bias/*/*.py)
STAMPS  := $(CELLS:%=build/%.built)
KIT_LVS := $(CELLS:%=build/kit_lvs/%.match)
ANTENNA := $(filter bias_dac frontend readout_tile,$(CELLS))

.PHONY: all test pytest kit-lvs antenna extract checks passives signoff views clean

all: $(STAMPS)

# The kit's PCell library writes preprocessed code under fixed names in the
# temporary folder, so each build gets a folder of its own to avoid races.
build/%.built: params/%.py $(SOURCES)
	@mkdir -p build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) $(KLAYOUT) -zz -r goose_bias/build.py -rd params=$< -rd out=build
	@touch $@

# The tile is the finished layout, so it takes the kit's own fill. The kit's
# filler fills the hole of a seal ring, so the tile is framed for that run.
FILLED := $(filter readout_tile,$(CELLS))
FILLER := $(KLAYOUT_PATH)/tech/scripts/filler.py

$(FILLED:%=build/%.built): build/%.built: params/%.py $(SOURCES)
	@mkdir -p build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) $(KLAYOUT) -zz -r goose_bias/build.py -rd params=$< -rd out=build
	mv build/$*/$*.gds build/tmp/$*/unfilled.gds
	$(PYTHON) -m goose_bias.fill frame build/tmp/$*/unfilled.gds build/tmp/$*/framed.gds
	PDK=ihp-sg13g2 TMPDIR=$(abspath build/tmp/$*) $(KLAYOUT) -n sg13g2 -zz -r $(FILLER) \
		-rd output_file=$(abspath build/tmp/$*/filled.gds) build/tmp/$*/framed.gds
	$(PYTHON) -m goose_bias.fill unframe build/tmp/$*/filled.gds build/$*/$*.gds build/tmp/$*/unfilled.gds
	@touch $@

# Committed LEF and pin lists, renewed from the build
views: all
	@mkdir -p lef pins
	for cell in $(CELLS); do cp build/$$cell/$$cell.lef lef/; cp build/$$cell/$$cell.pins pins/; done

pytest: all extract
	$(PYTHON) -m pytest -q tests

# Every cell against its CDL on the kit's KLayout LVS deck, which signoff does not run
build/kit_lvs/%.match: build/%.built goose_bias/checks/kit_lvs.py
	@mkdir -p build/kit_lvs
	$(PYTHON) -m goose_bias.checks.kit_lvs $*
	@touch $@

kit-lvs: $(KIT_LVS)

# Blocks and the tile on the kit's antenna rules, which signoff does not run
build/antenna/%.clean: build/%.built goose_bias/checks/antenna.py
	@mkdir -p build/antenna
	$(PYTHON) -m goose_bias.checks.antenna $*
	@touch $@

antenna: $(ANTENNA:%=build/antenna/%.clean)
	@test -n "$(ANTENNA)" || { echo "antenna: no block to check"; exit 1; }

# Flat netlists of every cell from signoff's extractor, for the dummies check
build/extracted.done: $(STAMPS)
	signoff extract signoff/readout.toml
	@touch $@

extract: build/extracted.done

# Own checks on the GDS and the extracted netlists
checks: all extract
	$(PYTHON) -m goose_bias.checks.interleave $(CELLS)
	$(PYTHON) -m goose_bias.checks.rings $(CELLS)
	$(PYTHON) -m goose_bias.checks.wells $(CELLS)
	$(PYTHON) -m goose_bias.checks.dummies $(CELLS)

# Extracted resistor banks and cap arrays against hand values at tt
passives: extract
	$(PYTHON) -m goose_bias.analysis.passives $(PASSIVE)

signoff: all extract
	signoff run signoff/readout.toml

test: pytest kit-lvs antenna checks passives signoff

clean:
	rm -rf build

# baselinedrift: characterise ASAP7 cells with ngspice and write Liberty and ECSM.
#   make library   the whole library (config/default.toml) with its ECSM files and playback
#   make findings  the kit's tables with the guard-band against the whole aged library
#   make test      unit tests, the CI sample from scratch, our checks, Yosys mapping and signoff

PYTHON ?= python3
SOURCES := $(wildcard baselinedrift/*.py baselinedrift/liberty/*.py baselinedrift/decks/*.py \
  baselinedrift/decks/*.sp baselinedrift/decks/*.tcl)

LIBRARY_CONFIG := config/default.toml
LIBRARY_BUILD := build
LIBRARY_CORNERS := tt ff ss tt_a1y tt_a10y ff_a1y ff_a10y ss_a1y ss_a10y
LIBRARY_FLAVOURS := R L SL
# make library CORNER=tt characterises one library corner
CORNER ?=
LIBRARY_RUN := $(or $(CORNER),$(LIBRARY_CORNERS))

SAMPLE_CONFIG := config/sample.toml
SAMPLE_BUILD := build/sample
SAMPLE_CORNERS := tt ff ss tt_a10y ss_a10y
SAMPLE_LIBS := $(foreach corner,$(SAMPLE_CORNERS),$(SAMPLE_BUILD)/lib/$(corner)/baselinedrift_R_$(corner).lib)
SAMPLE_ECSM := $(foreach corner,$(SAMPLE_CORNERS),$(SAMPLE_BUILD)/ecsm/$(corner)/baselinedrift_R_$(corner)_ecsm.lib)

.PHONY: all setup library findings proof sample unit sample-tests checks map signoff test clean

all: library

setup:
	bash scripts/setup

# one merged library per flavour and corner, from the configured cells that passed, after playback,
# which may refine a grid and write a cell again
define merge_rule
$(1)/lib/$(2)/baselinedrift_$(3)_$(2).lib: $(4) signoff/pending
	$$(PYTHON) -m baselinedrift.cli merge --config $(5) --corner $(2) --flavour $(3) --name baselinedrift_$(3)_$(2) --out $$@
endef

$(foreach corner,$(LIBRARY_CORNERS),$(foreach flavour,$(LIBRARY_FLAVOURS),\
  $(eval $(call merge_rule,$(LIBRARY_BUILD),$(corner),$(flavour),$(LIBRARY_BUILD)/played-$(corner),$(LIBRARY_CONFIG)))))
$(foreach corner,$(SAMPLE_CORNERS),\
  $(eval $(call merge_rule,$(SAMPLE_BUILD),$(corner),R,$(SAMPLE_BUILD)/played,$(SAMPLE_CONFIG))))

# one merged ECSM library per flavour and corner, without the waveform sets that missed playback
define ecsm_rule
$(1)/ecsm/$(2)/baselinedrift_$(3)_$(2)_ecsm.lib: $(4) signoff/pending
	$$(PYTHON) -m baselinedrift.cli merge-ecsm --config $(5) --corner $(2) --flavour $(3) --name baselinedrift_$(3)_$(2)_ecsm --out $$@
endef

$(foreach corner,$(LIBRARY_CORNERS),$(foreach flavour,$(LIBRARY_FLAVOURS),\
  $(eval $(call ecsm_rule,$(LIBRARY_BUILD),$(corner),$(flavour),$(LIBRARY_BUILD)/played-$(corner),$(LIBRARY_CONFIG)))))
$(foreach corner,$(SAMPLE_CORNERS),\
  $(eval $(call ecsm_rule,$(SAMPLE_BUILD),$(corner),R,$(SAMPLE_BUILD)/played,$(SAMPLE_CONFIG))))

# the stamps of a library corner stay, so that a later make of the corner does not characterise it again
.PRECIOUS: $(LIBRARY_BUILD)/characterised-% $(LIBRARY_BUILD)/played-%

# playback records its results here and refines where a state-change cell misses; its verdict comes from
# the same command without --record
$(LIBRARY_BUILD)/played-%: $(LIBRARY_BUILD)/characterised-%
	$(PYTHON) -m baselinedrift.cli playback --config $(LIBRARY_CONFIG) --corners $* --record
	touch $@

$(SAMPLE_BUILD)/played: $(SAMPLE_BUILD)/characterised
	$(PYTHON) -m baselinedrift.cli playback --config $(SAMPLE_CONFIG) --record
	touch $@

$(LIBRARY_BUILD)/characterised-%: $(LIBRARY_CONFIG) $(SOURCES)
	$(PYTHON) -m baselinedrift.cli characterise --config $(LIBRARY_CONFIG) --corners $*
	touch $@

$(SAMPLE_BUILD)/characterised: $(SAMPLE_CONFIG) $(SOURCES)
	$(PYTHON) -m baselinedrift.cli characterise --config $(SAMPLE_CONFIG)
	touch $@

library: setup $(foreach corner,$(LIBRARY_RUN),$(foreach flavour,$(LIBRARY_FLAVOURS),\
  $(LIBRARY_BUILD)/lib/$(corner)/baselinedrift_$(flavour)_$(corner).lib \
  $(LIBRARY_BUILD)/ecsm/$(corner)/baselinedrift_$(flavour)_$(corner)_ecsm.lib))
	$(foreach corner,$(LIBRARY_RUN),$(PYTHON) -m baselinedrift.cli playback --config $(LIBRARY_CONFIG) --corners $(corner) &&) true
	$(if $(CORNER),,$(MAKE) findings)

# needs every library corner, fresh and aged
findings: setup
	$(PYTHON) -m baselinedrift.cli findings --config $(LIBRARY_CONFIG)

# netlists and shift proof of every corner and flavour of the whole library, without characterising
proof: setup
	$(PYTHON) -m baselinedrift.cli netlists --config $(LIBRARY_CONFIG)
	$(PYTHON) -m baselinedrift.cli proof --config $(LIBRARY_CONFIG)

unit: setup
	$(PYTHON) -m pytest -q tests

sample: setup $(SAMPLE_LIBS) $(SAMPLE_ECSM)

checks: sample
	$(PYTHON) -m baselinedrift.cli check-points --config $(SAMPLE_CONFIG)
	$(PYTHON) -m baselinedrift.cli proof --config $(SAMPLE_CONFIG)
	$(PYTHON) -m baselinedrift.cli chain --config $(SAMPLE_CONFIG)
	$(PYTHON) -m baselinedrift.cli playback --config $(SAMPLE_CONFIG)
	$(PYTHON) -m baselinedrift.cli findings --config $(SAMPLE_CONFIG)

map: sample
	$(foreach lib,$(SAMPLE_LIBS),$(PYTHON) -m baselinedrift.cli map --lib $(lib) --work $(SAMPLE_BUILD)/map &&) true

sample-tests: sample
	$(PYTHON) -m pytest -q -rx sample_tests

signoff: sample
	signoff run signoff/baselinedrift.toml
	signoff run signoff/ecsm.toml

test: setup
	rm -rf $(SAMPLE_BUILD)
	$(MAKE) unit
	$(MAKE) checks
	$(MAKE) map
	$(MAKE) sample-tests
	$(MAKE) signoff
	$(PYTHON) -m baselinedrift.cli pending-guard

clean:
	rm -rf build

# ============================================================================
# Makefile   Akavco build, benches and sign-off
# ============================================================================

SHELL     := /bin/bash
PYTHON    ?= python3
CONFIG    := signoff/akavco.toml
CROSSINGS := benches/crossings.toml
IMAGE     := build/rtl/akavco_test.vvp
BAND      ?= 5
VTUNE     ?= 0.6
SIM       := signoff sim $(CONFIG)
CORNERS   := typical slow_cold fast_hot
CROSSING_CORNERS := slow_hot fast_cold slow_bcs fast_wcs
CROSSING_BENCHES := tuning startup squarer divider sampler sampler_window
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS       := build/layout/qvco_core.gds
EXTRACTED := build/extracted/qvco_core_merged.spice

.PHONY: all rtl gds extracted test typ testmode corners mc crossings varactor isf model sweep flow logic datasheet layout check clean

all: rtl extracted

# ----------------------------------------------------------------------------
# Test logic image for d_cosim
# ----------------------------------------------------------------------------
rtl: $(IMAGE)

$(IMAGE): rtl/akavco_test.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Measurement code tests
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Whole macro at typical, and the tester's view
# ----------------------------------------------------------------------------
typ: rtl extracted
	mkdir -p build
	$(SIM) whole --corner typical --samples 0 --out build/typ | tee build/typ.log
	$(PYTHON) -m benches.summary build/typ

testmode:
	@$(PYTHON) -m benches.testmode_args "$(BAND)" "$(VTUNE)"
	$(MAKE) rtl extracted
	$(SIM) whole --corner typical --samples 0 --at band=$(BAND) --at vtune=$(VTUNE) \
	    --out build/testmode | tee build/testmode.log
	$(PYTHON) -m benches.summary --testmode build/testmode

# ----------------------------------------------------------------------------
# Corner, mismatch and crossing runs outside CI
# ----------------------------------------------------------------------------
corners: rtl extracted
	$(SIM) tuning startup wrongmode order whole dead squarer --samples 0 --out build/corners \
	    | tee build/corners.log

# 20 fixed seeds of the start-up bench at each locked corner
mc: extracted
	@mkdir -p build; set -eo pipefail; for corner in $(CORNERS); do \
	    $(SIM) startup --corner $$corner --samples 20 --out build/mc/$$corner \
	        | tee build/mc.$$corner.log; \
	done
	$(PYTHON) -m benches.spread $(addprefix build/mc/,$(CORNERS)) | tee build/mc.log

# each block's shortest bench at the four crossings
crossings: rtl extracted
	@mkdir -p build; set -eo pipefail; for corner in $(CROSSING_CORNERS); do \
	    signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	        --out build/crossings/$$corner | tee build/crossings.$$corner.log; \
	done

varactor:
	$(SIM) varactor --out build/varactor | tee build/varactor.log

# Large-signal phase noise at each locked corner on the extracted core and at
# typical on the schematic. The typical start-up run, the CPU unit, runs beside
# the first corner so that it shares a loaded machine as it does in CI.
ISF_RUNS := $(addprefix extracted:build/isf/,$(CORNERS)) schematic:build/isf/schematic
ISF_COMMIT := $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- || echo ' with uncommitted changes')
isf: extracted
	@mkdir -p build; set -eo pipefail; \
	$(SIM) startup --corner typical --samples 0 --out build/isf/startup > build/isf.startup.log 2>&1 & \
	unit=$$!; \
	for corner in $(CORNERS); do \
	    $(SIM) isf --corner $$corner --out build/isf/$$corner | tee build/isf.$$corner.log; \
	done; \
	$(SIM) isf --corner typical --schematic --out build/isf/schematic | tee build/isf.schematic.log; \
	wait $$unit
	$(PYTHON) -m benches.isf_record doc/isf_record.toml --startup build/isf/startup \
	    --commit "$(ISF_COMMIT)" $(ISF_RUNS)

# ----------------------------------------------------------------------------
# Real-number model: parameters at each corner, then the band sweeps
# ----------------------------------------------------------------------------
# The sweep writes into build/model, which signoff refills only once it is gone.
model: rtl extracted
	@mkdir -p build model/params
	rm -rf build/model
	set -o pipefail; $(SIM) model --samples 0 --out build/model | tee build/model.log
	for corner in $(CORNERS); do \
	    cp build/model/spec/model/$$corner/params.txt model/params/$$corner.txt; \
	done
	$(MAKE) sweep

sweep:
	$(PYTHON) -m benches.model_sweep model/params build/model/sweep.csv

# ----------------------------------------------------------------------------
# Test logic through the PDK's stock OpenROAD flow
# ----------------------------------------------------------------------------
flow:
	$(PYTHON) flow/run_flow.py

logic:
	$(PYTHON) -m benches.logic

# ----------------------------------------------------------------------------
# Datasheet from the last sign-off runs and the model sweep
# ----------------------------------------------------------------------------
# Runs no transistor simulation: signoff run on both configurations comes first.
datasheet: sweep
	$(PYTHON) doc/datasheet.py

# ----------------------------------------------------------------------------
# Drawn core: layout, extraction with joined fingers, sign-off on it
# ----------------------------------------------------------------------------
gds: $(GDS)

$(GDS): layout/qvco_core.py cells/qvco_core.spice
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/qvco_core.py -rd png=build/layout/qvco_core.png

extracted: $(EXTRACTED)

$(EXTRACTED): $(GDS) layout/merge_fingers.py
	signoff extract layout/extract.toml qvco_core
	$(PYTHON) layout/merge_fingers.py build/extracted/qvco_core.spice $@

# The layout picture in doc/ is remade only here.
# Drawing again leaves the GDS newer than the extraction, so extracted reruns.
layout: rtl
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/qvco_core.py
	$(MAKE) extracted
	signoff run signoff/qvco_core.toml
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Tests, then sign-off of every configuration
# ----------------------------------------------------------------------------
check: rtl extracted test
	@set -e; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "signoff run $$config"; signoff run $$config; \
	done

clean:
	rm -rf build

# ============================================================================
# Makefile   Akavco build, benches and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/akavco.toml
IMAGE   := build/rtl/akavco_test.vvp
BAND    ?= 5
VTUNE   ?= 0.6
SIM     := signoff sim $(CONFIG)

.PHONY: all rtl test typ testmode corners mc varactor check clean

all: rtl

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
typ: rtl
	$(SIM) whole --corner typical --samples 0 --out build/typ | tee build/typ.log
	$(PYTHON) -m benches.summary build/typ

testmode:
	@$(PYTHON) -m benches.testmode_args "$(BAND)" "$(VTUNE)"
	$(MAKE) rtl
	$(SIM) whole --corner typical --samples 0 --at band=$(BAND) --at vtune=$(VTUNE) \
	    --out build/testmode | tee build/testmode.log
	$(PYTHON) -m benches.summary --testmode build/testmode

# ----------------------------------------------------------------------------
# Corner and mismatch runs outside CI
# ----------------------------------------------------------------------------
corners: rtl
	$(SIM) tuning startup wrongmode order whole squarer --samples 0 --out build/corners \
	    | tee build/corners.log

mc: rtl
	$(SIM) startup --corner typical --samples 20 --out build/mc | tee build/mc.log

varactor:
	$(SIM) varactor --out build/varactor | tee build/varactor.log

# ----------------------------------------------------------------------------
# Tests, then sign-off of every configuration
# ----------------------------------------------------------------------------
check: rtl test
	@set -e; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "signoff run $$config"; signoff run $$config; \
	done

clean:
	rm -rf build

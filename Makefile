# Borsix: make chain runs the whole circuit at typical, make test runs every check.

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
# Python with the klayout module, and the kit's KLayout technology for its PCells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all setup rtl model layout chain test pytest signoff cases clean crossings band_mismatch flow sweeps

all: chain

# tools and packages
$(BUILD)/.setup: requirements.txt
	@for tool in ngspice iverilog openvaf $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	@mkdir -p $(BUILD) && touch $@

setup: $(BUILD)/.setup

# search logic for d_cosim
$(BUILD)/rtl/search.vvp: rtl/search.sv | setup
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

rtl: $(BUILD)/rtl/search.vvp

# behavioural model for ngspice
# It is compiled under a temporary name and moved, because the model bench's corners
# may build it at the same time.
$(BUILD)/model/borsix.osdi: model/borsix.va
	@mkdir -p $(BUILD)/model
	openvaf -o $(BUILD)/model/borsix.$$$$.osdi $< && mv $(BUILD)/model/borsix.$$$$.osdi $@

model: $(BUILD)/model/borsix.osdi

# drawn core cells, build/layout/CELL.gds; always redrawn, since it takes seconds
layout:
	$(KLAYOUT_PYTHON) layout/core.py

# the whole chain at typical: one run at 4 GHz, balanced, no mismatch
# A missed row is printed and left to make test; a run that gave no figures fails.
chain: setup rtl layout
	@mkdir -p $(BUILD)
	$(SIGNOFF) sim signoff/borsix.toml chain --corner tt --samples 0 --at fin=4e9 --at bal_db=0 --at bal_deg=0 --at lo=1 | tee $(BUILD)/chain.log
	@! grep -q "not measured" $(BUILD)/chain.log

# measurement tests, then sign-off
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup rtl model layout
	$(SIGNOFF) run signoff/quad.toml
	$(SIGNOFF) run signoff/thg_pair.toml
	$(SIGNOFF) run signoff/cascode_out.toml
	$(SIGNOFF) run signoff/borsix.toml

test: pytest signoff

cases:
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON) tests/cases/make_search_cases.py

clean:
	rm -rf $(BUILD)

# each block's shortest bench once at the crossing corners, outside sign-off; about half an hour on two cores
crossings: setup layout
	rm -rf $(BUILD)/crossings
	$(PYTHON) benches/crossings.py
	$(PYTHON) benches/crossings.py --corners fast_hot_low,passives_slow --benches core

# search logic through the stock OpenROAD flow into build/flow, outside sign-off; about three minutes on two cores
flow:
	bash flow/run.sh

# the search under mismatch at slow_hot at 22, 24 and 26 GHz, 8 samples each, outside sign-off; about 13 minutes on 8 cores
band_mismatch: setup rtl layout
	$(PYTHON) benches/band_mismatch.py --jobs 6

# the model fitted at each locked corner and swept through its compiled form into doc/sweeps, outside sign-off
sweeps: setup model layout
	$(PYTHON) benches/sweeps.py

# Houlux photodiode channel.
#   make typical   runs the whole channel at the typical corner and prints its main figures (draws the core first
#                  when build/layout/core.gds is missing or older than layout/*.py)
#   make layout    draws the core (layout/core.py) into build/layout/core.gds
#   make test      the project's test: measurement tests, the layout, then the whole sign-off of each
#                  configuration (signoff/houlux.toml, signoff/core.toml), then the open items
#   make blocks    block benches at the four corners (not in CI; results recorded in benches/blocks/*.md)
#   make stim      regenerates the benches' pin stimuli (benches/stim/) from benches/frames.py
#   make cases     regenerates the measurement tests' synthetic waveforms (tests/cases/)
#   make trim-table supply power at each TRIM code at its pace, tt, schematic (not in CI; writes doc/trim.md's table)
#   make logic     the sequencer's Icarus reset test and self-checking bench around the model (build/sequencer)
#   make flow      the sequencer through the stock OpenROAD flow, sky130hd, slow and fast corners (build/flow)
#   make model-params  the model bench at tt (signoff sim), its parameter file copied to tests/cases/ for the
#                  sequencer's bench (a generated file, committed; the sequencer bench in signoff makes the same
#                  parameters again and fails where they differ, so rerun this after a change to a circuit or the layout)
#   make model-records records too long for CI, on the model: the full low-gain linearity curve and the
#                  calibration's spread over 100 seeds, written into doc/model_records.md (not in CI)
PYTHON ?= python3
CONFIG = signoff/houlux.toml
CONFIGS = signoff/houlux.toml signoff/core.toml
# the Python that has the klayout module (the machine's $PYTHON_EXE)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CORNERS = tt ss_cold ss_hot ff_hot
BLOCK_BENCHES = $(sort $(wildcard benches/blocks/*.sp))
# the drawn core: every target that simulates it reads this file, so it depends on it
GDS = build/layout/core.gds

.PHONY: deps typical test pytest layout layout-png signoff pending blocks stim cases model-params model-records logic flow trim-table

# Python packages the measurement code and its tests import (ngspice, the kit and signoff come with the machine).
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

typical: deps $(GDS)
	signoff sim $(CONFIG) function ratio power --corner tt --samples 0 -j 3

test: deps pytest layout
	@rc=0; for config in $(CONFIGS); do signoff run $$config -j $$(nproc) || rc=1; done; $(MAKE) -s pending; exit $$rc

pytest:
	$(PYTHON) -m pytest -q tests

# make layout always draws (a planted layout fault's build runs it on a patched copy); the file target draws when
# the GDS is missing or older than its scripts
layout:
	$(KLAYOUT_PYTHON) layout/core.py

$(GDS): $(wildcard layout/*.py)
	$(KLAYOUT_PYTHON) layout/core.py

layout-png: $(GDS)
	$(KLAYOUT_PYTHON) layout/render.py

signoff: $(GDS)
	@rc=0; for config in $(CONFIGS); do signoff run $$config -j $$(nproc) || rc=1; done; exit $$rc

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

blocks:
	@set -e; for deck in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  echo "== $$deck at $$corner"; benches/blocks/run.sh $$corner $$deck; done; done

stim:
	$(PYTHON) benches/frames.py

cases:
	$(PYTHON) tests/cases/make_cases.py

model-params: $(GDS)
	signoff sim $(CONFIG) model --corner tt --samples 0
	cp build/signoff/houlux.sim.model/spec/model/tt/channel_model.params tests/cases/channel_model_tt.params

model-records:
	$(PYTHON) -m houlux.records linearity tests/cases/channel_model_tt.params
	$(PYTHON) -m houlux.records spread tests/cases/channel_model_tt.params 100

# tools: iverilog and vvp (Icarus)
logic:
	tests/run_sequencer.sh

# tools: yosys, openroad, make; the flow at $(FLOW_HOME), the kit at $(PDK_ROOT)
flow:
	flow/run.sh

trim-table:
	$(PYTHON) benches/trim_table.py

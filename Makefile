# Houlux photodiode channel.
#   make typical   runs the whole channel at the typical corner and prints its main figures
#   make test      the project's test: measurement tests, then the whole sign-off, then the open items
#   make blocks    block benches at the four corners (not in CI; results recorded in doc/blocks.md)
#   make stim      regenerates the benches' pin stimuli (benches/stim/) from benches/frames.py
#   make cases     regenerates the measurement tests' synthetic waveforms (tests/cases/)
PYTHON ?= python3
CONFIG = signoff/houlux.toml
CORNERS = tt ss_cold ss_hot ff_hot
BLOCK_BENCHES = $(sort $(wildcard benches/blocks/*.sp))

.PHONY: deps typical test pytest signoff pending blocks stim cases

# Python packages the measurement code and its tests import (ngspice, the kit and signoff come with the machine).
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

typical: deps
	signoff sim $(CONFIG) function ratio power --corner tt --samples 0 -j 3

test: deps pytest
	@rc=0; signoff run $(CONFIG) -j $$(nproc) || rc=$$?; $(MAKE) -s pending; exit $$rc

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $$(nproc)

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

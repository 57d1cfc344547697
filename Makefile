# ALPCAP: builds what the benches need, runs the loop and the tests.
#   make setup   checks and installs what the project uses (apt packages too)
#   make loop    the main job: the whole transistor loop, typical corner (signoff sim lock_tt)
#   make test    every test: build, the project's own tests, signoff run on signoff/alpcap.toml, pending list
SHELL := /bin/bash
ROOT  := $(CURDIR)
BUILD := $(ROOT)/build

.PHONY: all build rtl kitcells setup loop test own-tests signoff pending behav-loop plots clean

all: build

setup:
	bash tools/setup.sh

build: rtl kitcells

rtl:
	$(MAKE) -C rtl

# The few kit cells that the decks name, copied at build time (never committed) for running decks
# by hand; signoff supplies its own.
kitcells: $(BUILD)/kitcells.sp
$(BUILD)/kitcells.sp: tools/kitcells.sh
	mkdir -p $(BUILD) && bash tools/kitcells.sh > $@.tmp && mv $@.tmp $@

loop: build
	signoff sim signoff/alpcap.toml lock_tt --corner tt

own-tests: build
	bash tests/rtl/run.sh

signoff: build
	signoff run signoff/alpcap.toml

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

test: build
	@set -o pipefail; status=0; \
	bash tests/rtl/run.sh || status=1; \
	signoff run signoff/alpcap.toml 2>&1 | tee $(BUILD)/signoff.log || status=1; \
	$(MAKE) --no-print-directory pending; \
	tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	exit $$status

plots:
	python3 tools/plot_tuning.py
	python3 tools/plot_lock.py

clean:
	rm -rf build

# ALPCAP: builds what the benches need, runs the loop and the tests.
#   make setup   checks and installs what the project uses (apt packages too)
#   make loop    the main job: the whole transistor loop, typical corner (signoff sim lock_tt)
#   make test    every test: build, the project's own tests, signoff run on signoff/alpcap.toml, pending list
SHELL := /bin/bash
ROOT  := $(CURDIR)
BUILD := $(ROOT)/build

.PHONY: all build setup loop test own-tests signoff pending plots clean

all: build

setup:
	bash tools/setup.sh

# The logic's Icarus images (build/rtl/*.vvp) and the few kit cells that the decks name, copied
# from the kit at build time (never committed) for running decks by hand; signoff supplies its own.
build:
	$(MAKE) -C rtl all tests

loop: setup build
	signoff sim signoff/alpcap.toml lock_tt --corner tt

own-tests: build
	bash tests/rtl/run.sh
	bash tests/cosim/run.sh

signoff: build
	signoff run signoff/alpcap.toml

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

test: setup build
	@set -o pipefail; status=0; \
	bash tests/rtl/run.sh || status=1; \
	bash tests/cosim/run.sh || status=1; \
	signoff run signoff/alpcap.toml 2>&1 | tee $(BUILD)/signoff.log || status=1; \
	$(MAKE) --no-print-directory pending; \
	tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	exit $$status

# One bench at one corner, while designing: make sim-BENCH-CORNER (for example make sim-div-ss,
# make sim-osc-ff); each is `signoff sim signoff/alpcap.toml BENCH --corner CORNER`, whose deck and log
# land in build/signoff/alpcap.sim.BENCH/. The benches are the [[bench]] entries of signoff/alpcap.toml.
sim-%: build
	@b='$*'; signoff sim signoff/alpcap.toml "$${b%-*}" --corner "$${b##*-}"

# The lock transient from the lock_tt run that `make loop` (or `make test`) leaves in build/signoff/.
plots:
	/usr/bin/python3 tools/plot_lock.py $(BUILD)/signoff/alpcap.sim.lock_tt/spec/lock_tt/tt/lock_wave.txt plots/lock_tt.png

clean:
	rm -rf build

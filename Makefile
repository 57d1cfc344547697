# ALPCAP: builds what the benches need, runs the loop and the tests.
#   make setup   checks and installs what the project uses (apt packages too)
#   make loop    the main job: the whole transistor loop, typical corner (signoff sim lock_tt)
#   make test    every test: build, the project's own tests, signoff run on signoff/alpcap.toml, pending list
SHELL := /bin/bash
ROOT  := $(CURDIR)
BUILD := $(ROOT)/build

.PHONY: all build setup loop test own-tests signoff pending behav-loop plots clean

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

# The tuning curves come from a run of benches/osc_tt.sp (about 20 minutes), the lock transient from
# the lock_tt run that signoff leaves in build/signoff/.
plots:
	tools/spicerun benches/osc_tt.sp tt $(BUILD)/run/osc_tt > /dev/null
	python3 tools/plot_tuning.py $(BUILD)/run/osc_tt/run.log plots/tuning_tt.png
	python3 tools/plot_lock.py $(BUILD)/signoff/alpcap/spec/lock_tt/tt/lock_wave.txt plots/lock_tt.png

behav-loop: build
	tools/loopdeck.sh $(BUILD)/lock_behav.sp pfd cp1 cp2 cp3 lf vco div bias buf wdet
	tools/spicerun $(BUILD)/lock_behav.sp tt $(BUILD)/run/lock_behav

clean:
	rm -rf build

# pfd and wdet: the block benches (signoff benches, no row uses them; the loop model reads their
# figures) at each corner, and their sizing sweeps. Each leaves its deck and log under
# build/signoff/alpcap.sim.BENCH/.
.PHONY: pfd-tt pfd-ss pfd-ff wdet-tt wdet-ss wdet-ff pfd-gatecap wdet-ramp
pfd-tt pfd-ss pfd-ff:
	signoff sim signoff/alpcap.toml pfd --corner $(subst pfd-,,$@)
wdet-tt wdet-ss wdet-ff:
	signoff sim signoff/alpcap.toml wdet --corner $(subst wdet-,,$@)
pfd-gatecap wdet-ramp:
	for c in tt ss ff; do signoff sim signoff/alpcap.toml $(subst -,_,$@) --corner $$c || exit 1; done

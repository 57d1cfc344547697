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

# vco: the oscillator bench at one corner and its three temperatures (make osc-tt, osc-ss, osc-ff; the
# figures in build/signoff/osc-<corner>/spec/values.csv), and the whole tuning sweep (bench osc_tuning:
# benches/osc.sp with full = 1, every band of every coarse code at five VC points) at tt, ss and ff with
# its plots plots/tuning_<corner>.png, captioned with bench, corner, date and commit. Not part of CI: the
# sweep takes about 17 minutes a corner, two corners at a time.
.PHONY: osc-tt osc-ss osc-ff osc-datasheet tuning
# the plots use Debian's matplotlib (python3-matplotlib, installed by tools/setup.sh) for the system python
PLOT_PY ?= /usr/bin/python3
osc-tt osc-ss osc-ff: osc-%:
	signoff sim signoff/alpcap.toml osc --corner $* --at temp=-40,25,125 -j 2 --out $(BUILD)/signoff/osc-$*

# All nine corner-temperature runs of osc, and doc/vco-datasheet.md generated from them.
osc-datasheet:
	signoff sim signoff/alpcap.toml osc --corner tt,ss,ff --at temp=-40,25,125 -j 2 --out $(BUILD)/signoff/osc-all
	python3 tools/osc_datasheet.py $(BUILD)/signoff/osc-all doc/vco-datasheet.md \
	  --run "signoff sim signoff/alpcap.toml osc --corner tt,ss,ff --at temp=-40,25,125, $$(date +%F), commit $$(git rev-parse --short HEAD)"

tuning:
	signoff sim signoff/alpcap.toml osc_tuning --corner tt,ss,ff -j 2 --out $(BUILD)/signoff/tuning
	set -e; for c in tt ss ff; do \
	  $(PLOT_PY) tools/plot_tuning.py $(BUILD)/signoff/tuning/spec/osc_tuning/$$c/run.log plots/tuning_$$c.png \
	    --caption "bench osc_tuning (benches/osc.sp, full = 1), $$c, $$(date +%F), commit $$(git rev-parse --short HEAD)"; \
	done

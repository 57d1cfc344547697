# ALPCAP: builds what the benches need, runs the loop and the tests.
#   make setup   checks and installs what the project uses (apt packages too)
#   make loop    the main job: the whole transistor loop, typical corner (signoff sim lock_tt)
#   make test    every test: build, the project's own tests, signoff run on signoff/alpcap.toml, pending list
SHELL := /bin/bash
ROOT  := $(CURDIR)
BUILD := $(ROOT)/build

.PHONY: all help build setup loop test own-tests signoff pending plots results clean

all: build

# Every target in a line (tests/records/test_help.py checks that each target of this Makefile is named
# here; a pattern target's % is written as an upper-case word).
help:
	@echo "make help                 this list"
	@echo "make all, make build      the logic's Icarus images and pllsim (default target)"
	@echo "make setup                checks and installs what the project uses (apt packages too)"
	@echo "make loop                 the main job: the whole transistor loop at tt (signoff sim lock_tt)"
	@echo "make test                 every test: the whole signoff run, beside it the project's own tests, the pending list"
	@echo "make own-tests            the project's own tests alone (logic, pllsim, d_cosim, records)"
	@echo "make signoff              signoff run signoff/alpcap.toml (the whole run)"
	@echo "make pending              prints signoff/pending"
	@echo "make results              doc/results.md, doc/ci-time.md, README's results and doc/review.md from the last whole run"
	@echo "make records              doc/review.md, README's results table and doc/failures/README.md from the committed records"
	@echo "make plots LOCK_COMMIT=C   plots/lock_tt.png from the lock_tt run of make loop (lock-plot's recipe)"
	@echo "make clean                removes build/"
	@echo "make sim-BENCH-CORNER     one signoff bench at one corner (tt, ss, ff), e.g. make sim-osc-ss"
	@echo "make sizing               doc/sizing/tables.md from bench sizing at six corner-temperature runs"
	@echo "make lf                   the filter's preset switches: leakage and settling runs"
	@echo "make rtl-lint             Verilator lint of the logic"
	@echo "make rtl-test             the logic's Icarus benches and planted bugs"
	@echo "make rtl-reset            the reset bench through signoff (tt)"
	@echo "make model                builds pllsim"
	@echo "make model-test           pllsim's unit tests"
	@echo "make model-loop           pllsim on the plan's loop (tests/cases/loop_plan_n16.txt)"
	@echo "make model-tt, model-ss, model-ff   the model bench at one corner"
	@echo "make model-logic          pllsim's logic bench through signoff"
	@echo "make model-plot-CORNER    plots/model_step_CORNER.png from the model bench's run"
	@echo "make settle-build         the settle bench's Icarus image"
	@echo "make settle-tt, settle-ss, settle-ff   the settling run at one corner"
	@echo "make settle-plot-CORNER   plots/settle_CORNER.png from that corner's settle run"
	@echo "make cycles-tt, cycles-ss, cycles-ff   ten reference cycles of the whole transistor loop at one corner"
	@echo "make div, div-tt, div-ss, div-ff       the divider's bench (all corners, or one)"
	@echo "make div-leak-tt, div-leak-ss, div-leak-ff   off current a fin and FO4 delay"
	@echo "make div-ff-125           the divider's bench at ff, 125 C"
	@echo "make pump-benches         pump, charge, dac, bias_start at tt, ss, ff"
	@echo "make pump-BENCH-CORNER    one of them at one corner (PUMP_AT=temp=125 adds --at)"
	@echo "make osc-tt, osc-ss, osc-ff   the oscillator bench at one corner and three temperatures"
	@echo "make osc-datasheet        bench osc at every corner and temperature end, then doc/vco-datasheet.md"
	@echo "make osc-datasheet-doc    doc/vco-datasheet.md again from the kept run folder"
	@echo "make tuning               bench osc_tuning at tt, ss, ff, then plots/tuning_*.png"
	@echo "make tuning-plots         plots/tuning_*.png again from the kept run folder"
	@echo "make agree-tt, agree-ss, agree-ff   bench agree at one corner"
	@echo "make agree-plot-CORNER    plots/agree_CORNER.png from bench agree's run"
	@echo "make lock-codes           benches/lock_codes.inc from the model bench at tt"
	@echo "make pfd-tt, pfd-ss, pfd-ff, wdet-tt, wdet-ss, wdet-ff   the detector's block benches"
	@echo "make pfd-gatecap, wdet-ramp   their sizing sweeps at every corner"
	@echo "make pfd-skew-tt, pfd-skew-ss, pfd-skew-ff, pfd-skew-ends   the pfd's dummy-load sizing bench"
	@echo "make pfd-skew-late-tt, pfd-skew-late-ss, pfd-skew-late-ff   its pair skews late in the run"
	@echo "make lock-build           lock_tt's d_cosim top with the code check (benches/lock_cosim.sv); make build runs it"
	@echo "make lock-plot LOCK_RUN=DIR LOCK_COMMIT=C   plots/lock_tt.png from a lock_tt run folder, naming the run's commit"
	@echo "make fine-rates           the fine trim's walk rates against the lock-mode tail in pllsim (tools/fine_rates.sh)"
	@echo "make logic-planted        the planted bugs of pllsim's logic bench (tests/rtl/planted_pllsim.sh)"
	@echo "make logic-typed          pllsim's logic bench on the typed loop, outside signoff (build/logic_typed)"
	@echo "make logic-plot           plots/fine_walk.png from the logic bench's case fine trim"
	@echo "make settle-fine-tt       settle's deck at tt from fine code 256, 20 taus after LOCK (3 to 6.5 core-hours)"
	@echo "make model-plot-frac-CORNER   plots/model_step_frac_CORNER.png: the model bench's step 11.4 -> 10.26"
	@echo "make model-replay-CORNER  pllsim's model bench again on the last measured parameters of a corner"
	@echo "make div-fmax-tt          the divider's f_max sweep at tt, 25 C (bench div_fmax)"
	@echo "make div-fmax-POINT, div-ring-top-POINT   f_max sweep, ring's top at VC = vdd (POINT tt-m40 .. ff-125)"
	@echo "make div-fmax-all         every point, then doc/div-fmax.md; make div-fmax-table: the table from the runs there are"
	@echo "make div-fmax-above-ss-125   the sweep above the grid at ss, 125 C"
	@echo "make div-fmax-margin-ff-m40  one step at 18.75 GHz at ff, -40 C: swing cut to 0.3 V, wire loads doubled"
	@echo "make vco-noise-tt, vco-noise-ss, vco-noise-ff   the tuning path's noise at the 4 GHz point (bench vco_noise)"
	@echo "make vco-noise-run C=CORNER OSC=BENCH NOISE=BENCH   the step both run (osc, then the noise deck)"
	@echo "make vco-vcr-doc          doc/vco-vcr.md and plots/vco_tuning_noise.png from the osc-datasheet and vco-noise runs"
	@echo "make charge-CORNER-POINT  bench charge at one corner and VC point (POINT lo, mid, top); make charge-all: all nine"
	@echo "make dac-tt, dac-ss, dac-ff   bench dac (every code of the Ip DAC, both trims, the fine trim) at one corner"
	@echo "make dac-mm-tt, dac-mm-ss, dac-mm-ff   bench dac_mm: the DACs at mismatch seeds 0..8"
	@echo "make bias-ipdac-tt, bias-ipdac-ss, bias-ipdac-ff   bench bias_ipdac: the G5 study's Ip DAC candidate, every code"
	@echo "make bias-ipdac-mm-tt, bias-ipdac-mm-ss, bias-ipdac-mm-ff   bench bias_ipdac_mm: that candidate and the drawn Ip DAC at mismatch seeds 0..8"
	@echo "make bias-trim-tt, bias-trim-ss, bias-trim-ff   bench bias_trim: the G5 study's pump-3 trim candidates, every code"
	@echo "make bias-trim-mm-tt, bias-trim-mm-ss, bias-trim-mm-ff   bench bias_trim_mm: those and the drawn trims at mismatch seeds 0..8"
	@echo "make pumps-doc            doc/pumps-charge.md from the charge and dac_mm runs (tools/pumps_table.py)"
	@echo "make cp-servo-CORNER-POINT   the pump legs' servos at rest and kicked (benches/sizing/cp_servo.sp; POINT lo, mid, top)"
	@echo "make judge-test           the judgements of agree and settle alone (their Python tests)"
	@echo "make agree-lock-plot-CORNER   plots/agree_lock_CORNER.png: bench agree's lock-mode step"

setup:
	bash tools/setup.sh

# The logic's Icarus images (build/rtl/*.vvp) and the loop model pllsim with the Verilated logic
# (build/model/), from source.
build:
	$(MAKE) -C rtl all tests
	$(MAKE) -f model/Makefile pllsim

loop: setup build
	signoff sim signoff/alpcap.toml lock_tt --corner tt

own-tests: build
	bash tests/rtl/run.sh
	$(MAKE) -f model/Makefile check
	bash tests/cosim/run.sh
	bash tests/records/run.sh

signoff: build
	signoff run signoff/alpcap.toml

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# The sub-makes below go through SUBMAKE, not $(MAKE): make runs any recipe line that names $(MAKE)
# even under -n, and this line holds the whole signoff run (a `make -n test` started one).
SUBMAKE = make
# The project's own tests run beside the sign-off run, not before it: they take one core (the logic's
# Icarus bench alone about 7 minutes) while the whole run's wall time is its longest bench's (review
# R8); their log is printed after it and any failure of theirs fails the target. The sign-off run
# goes in a subshell of its own, whose `times` after it (user and sys of every process the run waited
# for, the own tests not among them) is build/signoff/alpcap.cpu, the CPU total of tools/ci_table.py.
test: setup build
	@set -o pipefail; status=0; mkdir -p $(BUILD); \
	( s=0; bash tests/rtl/run.sh || s=1; $(SUBMAKE) -f model/Makefile check || s=1; \
	  bash tests/cosim/run.sh || s=1; bash tests/records/run.sh || s=1; exit $$s ) > $(BUILD)/own-tests.log 2>&1 & own=$$!; \
	( signoff run signoff/alpcap.toml 2>&1 | tee $(BUILD)/signoff.log; s=$$?; \
	  times > $(BUILD)/signoff/alpcap.cpu; exit $$s ) || status=1; \
	wait $$own || status=1; \
	echo "== the project's own tests, run beside the sign-off run (build/own-tests.log):"; \
	cat $(BUILD)/own-tests.log; \
	$(SUBMAKE) --no-print-directory pending; \
	tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	exit $$status

# One bench at one corner, while designing: make sim-BENCH-CORNER (for example make sim-div-ss,
# make sim-osc-ff); each is `signoff sim signoff/alpcap.toml BENCH --corner CORNER`, whose deck and log
# land in build/signoff/alpcap.sim.BENCH/. The benches are the [[bench]] entries of signoff/alpcap.toml.
sim-%: build
	@b='$*'; signoff sim signoff/alpcap.toml "$${b%-*}" --corner "$${b##*-}"

# doc/results.md from the last whole run (`make signoff` or `make test`): tools/results.py copies
# signoff's own spec/table.md and spec/values.csv under a header naming the run's commit and date.
# doc/ci-time.md, the CI time table (review R8), from the same run's folders (tools/ci_table.py).
# The run's commit is read from the run's folder (tools/records.py run-commit: the commit whose files
# match the inputs that signoff's report.json lists), never HEAD at the time this target runs; its
# date is the report's. Then the records that rest on them (make records).
RUN_DIR := $(BUILD)/signoff/alpcap
results:
	@set -e; c=$$(python3 tools/records.py run-commit $(RUN_DIR)); d=$$(python3 tools/records.py run-date $(RUN_DIR)); \
	echo "the whole run of $$d at commit $$c"; \
	python3 tools/results.py $(RUN_DIR)/spec "$$c" "$$d" > doc/results.md.new; \
	python3 tools/ci_table.py $(RUN_DIR)/spec "$$c" "$$d" > doc/ci-time.md.new; \
	mv doc/results.md.new doc/results.md; mv doc/ci-time.md.new doc/ci-time.md
	$(SUBMAKE) --no-print-directory records

# The records generated from committed files: doc/review.md (tools/review.py: doc/review.src.md with
# its figures from doc/results.md), README's results table (tools/results.py readme: from doc/results.md
# and doc/ci-time.md) and doc/failures/README.md (tools/failures_index.py: each note's title line).
# tests/records/run.sh fails when any of them differs from what these commands write.
.PHONY: records
records:
	python3 tools/review.py doc/review.src.md doc/results.md > doc/review.md.new && mv doc/review.md.new doc/review.md
	python3 tools/results.py readme README.md doc/results.md doc/ci-time.md
	python3 tools/failures_index.py doc/failures > doc/failures/README.md.new && mv doc/failures/README.md.new doc/failures/README.md

# The lock transient from the lock_tt run that `make loop` (or `make test`) leaves in build/signoff/:
# one recipe, lock-plot's, which needs the commit the run was made at (LOCK_COMMIT), not HEAD's.
plots:
	$(MAKE) lock-plot LOCK_RUN=$(BUILD)/signoff/alpcap.sim.lock_tt LOCK_COMMIT=$(LOCK_COMMIT)

clean:
	rm -rf build

# Sizing tables (benches/sizing/sizing.sp, bench `sizing`): the three corners, tt at 125 C (leakage),
# ss at -40 C (the kit is slower cold at 0.665 V) and ff at 125 C (the most leakage), one run at a
# time (they share signoff's run folder); each run's log, headed by its corner, commit and date, is kept
# in build/sizing/, and tools/sizing_table.py writes doc/sizing/tables.md. About 20 s a run, one core.
SIZING_RUNS := tt:--corner,tt ss:--corner,ss ff:--corner,ff tt_125c:--corner,tt,--at,temp=125 \
               ss_m40c:--corner,ss,--at,temp=-40 ff_125c:--corner,ff,--at,temp=125
.PHONY: sizing
sizing:
	@mkdir -p $(BUILD)/sizing doc/sizing
	@set -e; logs=; for run in $(SIZING_RUNS); do \
	  name=$${run%%:*}; args=$$(echo $${run#*:} | tr ',' ' '); \
	  echo "signoff sim signoff/alpcap.toml sizing $$args"; \
	  signoff sim signoff/alpcap.toml sizing $$args > $(BUILD)/sizing/$$name.out; \
	  src=$$(ls -d $(BUILD)/signoff/alpcap.sim.sizing/spec/sizing/*/); \
	  { head -n 1 $$src/run.sp; \
	    echo "* commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- benches/sizing || echo ' (benches/sizing has uncommitted changes)')"; \
	    echo "* date $$(date -u +%Y-%m-%dT%H:%MZ)"; cat $$src/run.log; } > $(BUILD)/sizing/$$name.log; \
	  logs="$$logs $(BUILD)/sizing/$$name.log"; \
	done; python3 tools/sizing_table.py $$logs > $(BUILD)/sizing/tables.md
	mv $(BUILD)/sizing/tables.md doc/sizing/tables.md

# The filter's preset switches (spice/lf.sp): leakage (bench lf) at ss and at tt and ff at 125 C, and
# settling (bench lf_settle) at tt, ss and ff; one run at a time, logs in build/lf/. Under a minute.
.PHONY: lf
lf:
	@mkdir -p $(BUILD)/lf
	@set -e; for run in lf:ss:--corner,ss lf:tt_125c:--corner,tt,--at,temp=125 lf:ff_125c:--corner,ff,--at,temp=125 \
	    lf_settle:tt:--corner,tt lf_settle:ss:--corner,ss lf_settle:ff:--corner,ff; do \
	  bench=$${run%%:*}; rest=$${run#*:}; name=$${rest%%:*}; args=$$(echo $${rest#*:} | tr ',' ' '); \
	  echo "signoff sim signoff/alpcap.toml $$bench $$args"; \
	  signoff sim signoff/alpcap.toml $$bench $$args | tee $(BUILD)/lf/$$bench.$$name.out | head -n 1; \
	done

# The logic (rtl/): Verilator lint, Icarus benches and planted bugs; the reset bench through signoff
# (no corner bears on it: judged at tt).
.PHONY: rtl-lint rtl-test rtl-reset
rtl-lint:
	$(MAKE) -f rtl/Makefile lint
rtl-test:
	bash tests/rtl/run.sh
rtl-reset:
	signoff sim signoff/alpcap.toml reset --corner tt

# The loop model (model/, pllsim): build, GoogleTest tests, the loop-text check, and the benches
# model (one target a corner) and logic through signoff. The model bench measures the blocks at the
# corner first (about 4 core-minutes at tt).
.PHONY: model model-test model-loop model-tt model-ss model-ff model-logic
model:
	$(MAKE) -f model/Makefile pllsim
model-test:
	$(MAKE) -f model/Makefile check
model-loop: model
	build/model/pllsim loop tests/cases/loop_plan_n16.txt
model-tt model-ss model-ff: model-%: model
	signoff sim signoff/alpcap.toml model --corner $*
model-logic: model
	signoff sim signoff/alpcap.toml logic --corner tt

# The loop at every corner (part D). Bench settle (benches/settle/settle.py): the settling run with
# the oscillator and divider as one behavioural phase model fitted at the corner (benches/settle/
# phase_cosim.sv, built here with the whole logic), every other block transistors; the integer case
# at every corner, the fractional one at tt. Each corner's run has its own folder
# (build/signoff/settle_CORNER), so that `make -j3 settle-tt settle-ss settle-ff` runs them side by side.
# Bench cycles (benches/cycles/cycles.py): ten reference cycles of the whole
# transistor deck started in lock. One target a bench and corner: make settle-tt, make cycles-ss ...
.PHONY: settle-build settle-tt settle-ss settle-ff cycles-tt cycles-ss cycles-ff
SETTLE_VVP := $(BUILD)/settle/phase_cosim.vvp
settle-build: $(SETTLE_VVP)
	$(MAKE) -s -C rtl all
$(SETTLE_VVP): benches/settle/phase_cosim.sv $(wildcard rtl/*.sv)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s phase_cosim -o $@ benches/settle/phase_cosim.sv $(wildcard rtl/*.sv)
settle-tt settle-ss settle-ff: settle-%: settle-build
	signoff sim signoff/alpcap.toml settle --corner $* --out $(BUILD)/signoff/settle_$*
cycles-tt cycles-ss cycles-ff: cycles-%: build
	signoff sim signoff/alpcap.toml cycles --corner $*
# The settling plot of one corner's settle run (make settle-plot-tt after make settle-tt): VC and VZ, the
# phase error at each REF edge, ACQ and LOCK for both cases, captioned with the run's corner, date and commit.
settle-plot-%:
	/usr/bin/python3 benches/settle/plot_settle.py $(BUILD)/signoff/settle_$*/spec/settle/$* plots/settle_$*.png \
	  "bench settle, corner $*, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD): pfd, cp1, cp2, cp3, lf, bias, wdet transistors; oscillator and divider the phase model"
	python3 tools/records.py stamp-png plots/settle_$*.png "bench settle, corner $*: run of $$(date -u +%F) at commit $$(git rev-parse --short HEAD)"
# Divider (spice/div.sp), block bench benches/div.sp at each corner: every extension transition at
# the corner's top frequency (6.6 / 8 / 9.5 GHz at ss / tt / ff) and at 2 GHz, power and delay at
# 4 GHz, N = 16. About 10 core-minutes a corner. div-leak-CORNER: off current a fin and FO4 delay.
.PHONY: div div-tt div-ss div-ff div-leak-tt div-leak-ss div-leak-ff
div: div-tt div-ss div-ff
div-tt div-ss div-ff:
	signoff sim signoff/alpcap.toml div --corner $(@:div-%=%)
div-leak-tt div-leak-ss div-leak-ff:
	signoff sim signoff/alpcap.toml div_leak --corner $(@:div-leak-%=%)

# Pump and bias block benches (signoff benches, no row): one target per bench and corner, each in its
# own run folder (build/signoff/pump_BENCH_CORNER); PUMP_AT adds --at (for example temp=125).
PUMP_BENCHES := pump charge dac bias_start
PUMP_CORNERS := tt ss ff
pump-benches: $(foreach b,$(PUMP_BENCHES),$(foreach c,$(PUMP_CORNERS),pump-$(b)-$(c)))
pump-%:
	@b=$$(echo $* | sed 's/-[a-z]*$$//'); c=$$(echo $* | sed 's/.*-//'); \
	signoff sim signoff/alpcap.toml $$b --corner $$c --out $(BUILD)/signoff/pump_$${b}_$$c $(if $(PUMP_AT),--at $(PUMP_AT))
.PHONY: pump-benches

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
# Each run's folder keeps sources.commit: HEAD when the run started, or "uncommitted" when the
# oscillator's sources (tools/records.py OSC) differed from it; the generated files carry it as their
# stamp "sources at commit C" (tests/records/test_generated.py), and an uncommitted one stops them.
OSC_SRC := spice/vco.sp spice/buf.sp spice/div.sp benches/osc.sp benches/osc.inc benches/osc_tuning.sp
SRC_COMMIT = { git diff --quiet HEAD -- $(OSC_SRC) && git rev-parse --short HEAD || echo uncommitted; }
.PHONY: osc-datasheet-doc tuning-plots
osc-datasheet:
	mkdir -p $(BUILD)/signoff && $(SRC_COMMIT) > $(BUILD)/signoff/osc-all.commit
	date -u +%F > $(BUILD)/signoff/osc-all.date
	signoff sim signoff/alpcap.toml osc --corner tt,ss,ff --at temp=-40,25,125 -j 2 --out $(BUILD)/signoff/osc-all
	cp $(BUILD)/signoff/osc-all.commit $(BUILD)/signoff/osc-all/sources.commit
	cp $(BUILD)/signoff/osc-all.date $(BUILD)/signoff/osc-all/run.date
	$(SUBMAKE) --no-print-directory osc-datasheet-doc
osc-datasheet-doc:
	python3 tools/osc_datasheet.py $(BUILD)/signoff/osc-all doc/vco-datasheet.md \
	  --run "signoff sim signoff/alpcap.toml osc --corner tt,ss,ff --at temp=-40,25,125 -j 2, $$(cat $(BUILD)/signoff/osc-all/run.date)" \
	  --sources-commit "$$(cat $(BUILD)/signoff/osc-all/sources.commit)"

tuning:
	mkdir -p $(BUILD)/signoff && $(SRC_COMMIT) > $(BUILD)/signoff/tuning.commit
	date -u +%F > $(BUILD)/signoff/tuning.date
	signoff sim signoff/alpcap.toml osc_tuning --corner tt,ss,ff -j 2 --out $(BUILD)/signoff/tuning
	cp $(BUILD)/signoff/tuning.commit $(BUILD)/signoff/tuning/sources.commit
	cp $(BUILD)/signoff/tuning.date $(BUILD)/signoff/tuning/run.date
	$(SUBMAKE) --no-print-directory tuning-plots
tuning-plots:
	set -e; c0=$$(cat $(BUILD)/signoff/tuning/sources.commit); d0=$$(cat $(BUILD)/signoff/tuning/run.date); \
	for c in tt ss ff; do \
	  $(PLOT_PY) tools/plot_tuning.py $(BUILD)/signoff/tuning/spec/osc_tuning/$$c/run.log plots/tuning_$$c.png \
	    --caption "bench osc_tuning (benches/osc.sp, full = 1), $$c, $$d0, commit $$c0" --sources-commit "$$c0"; \
	done

# The bench agree (model against the whole transistor deck's phase step, row agreement; the whole
# run runs it too), one target a corner.
.PHONY: agree-tt agree-ss agree-ff
agree-tt agree-ss agree-ff: agree-%: model
	signoff sim signoff/alpcap.toml agree --corner $*
# Its plot at one corner (make agree-plot-tt after make agree-tt): each REF edge's response to the step
# in the whole transistor deck and in pllsim, captioned with the run's corner, date and commit.
agree-plot-%:
	/usr/bin/python3 benches/model/plot_agree.py $(BUILD)/signoff/alpcap.sim.agree/spec/agree/$*/agree_compare.txt plots/agree_$*.png \
	  "bench agree, corner $*, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD): whole transistor deck (schematic) against pllsim (model) from the deck's state, 100 ps REF step, acquisition mode; gain error (2 zeta wn of the fitted responses), step_error_pct = $$(sed -n 's/^step_error_pct = //p' $(BUILD)/signoff/alpcap.sim.agree/spec/agree/$*/command.log)"
	python3 tools/records.py stamp-png plots/agree_$*.png "bench agree, corner $*: run of $$(date -u +%F) at commit $$(git rev-parse --short HEAD)"

# lock_tt's start (benches/lock_codes.inc, generated; its header names the run, commit and date): the
# model bench's measurements at tt and pllsim's calibration of the logic, then the loop in lock until
# the fine trim settles (bench lock_codes, benches/model/measure.py lockcodes); about 5 core-minutes.
.PHONY: lock-codes
lock-codes: model
	signoff sim signoff/alpcap.toml lock_codes --corner tt --out $(BUILD)/signoff/lock_codes
	cp $(BUILD)/signoff/lock_codes/spec/lock_codes/tt/lock_codes.inc benches/lock_codes.inc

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

# Divider at the leakage end: bench div at ff, 125 C (dynamic nodes hold longest at 2 GHz); about 8
# core-minutes, own run folder.
.PHONY: div-ff-125
div-ff-125:
	signoff sim signoff/alpcap.toml div --corner ff --at temp=125 --out $(BUILD)/signoff/div-ff-125

# pfd: the dummy-load sizing bench (benches/sizing/pfd_skew.sp, no row uses it) at each corner with
# VC = VZ = VDD/2, and at the usable range's ends (vce = 0: 0.2 V, vce = 1: VDD - 0.2 V).
.PHONY: pfd-skew-tt pfd-skew-ss pfd-skew-ff pfd-skew-ends
pfd-skew-tt pfd-skew-ss pfd-skew-ff:
	signoff sim signoff/alpcap.toml pfd_skew --corner $(subst pfd-skew-,,$@)
pfd-skew-ends:
	for c in tt ss ff; do for e in 0 1; do \
	  signoff sim signoff/alpcap.toml pfd_skew --corner $$c --at vce=$$e || exit 1; done; done
.PHONY: pfd-skew-late-tt pfd-skew-late-ss pfd-skew-late-ff
pfd-skew-late-tt pfd-skew-late-ss pfd-skew-late-ff:
	signoff sim signoff/alpcap.toml pfd_skew_late --corner $(subst pfd-skew-late-,,$@)

# The model bench's lock transient at one corner (make model-plot-tt after make model-tt): pllsim's
# step 16 -> 17.6 from the searched lock, captioned with the run's corner, date and commit.
model-plot-%:
	/usr/bin/python3 benches/model/plot_step.py $(BUILD)/signoff/alpcap.sim.model/spec/model/$*/step_16_to_17.6.txt plots/model_step_$*.png \
	  "bench model, corner $*, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD): pllsim (model) on the blocks' measured parameters, searched lock, step N 16 -> 17.6"
	python3 tools/records.py stamp-png plots/model_step_$*.png "bench model, corner $*: run of $$(date -u +%F) at commit $$(git rev-parse --short HEAD)"

# ---- the logic's target check, the logic bench's teeth, the fine trim's two rates (G6, G9, G3) ----
# fine-rates: the fine trim's walk rates against the lock-mode tail in pllsim (tools/fine_rates.sh:
# the logic bench's case "fine trim" on copies of rtl/finetrim.sv with other rate constants, on the
# typed loop and on one whose null lies 44 codes up; about a minute a copy, one process).
# logic-planted: the planted bugs of pllsim's logic bench (band search, trims; tests/rtl/run.sh runs
# them too). logic-typed: the bench logic's own command outside signoff, into build/logic_typed.
.PHONY: fine-rates logic-planted logic-typed settle-fine-tt
fine-rates:
	bash tools/fine_rates.sh
logic-planted:
	bash tests/rtl/planted_pllsim.sh
logic-typed: model
	mkdir -p $(BUILD)/logic_typed
	build/model/pllsim logic tests/cases/loop_typed.txt $(BUILD)/logic_typed
# settle-fine-tt: the fine trim's walk in transistors (G3): settle's deck at tt, integer case, with
# the fine code preset to its mid code 256 (not the charge deck's code) and the run carried on 20
# lock-mode taus (11.4 us at tt) after LOCK, so that the logic's fast walk and its gears (about 10 us
# for the 44 codes between 256 and the transistors' null at tt, fine 300 by settle's charge deck)
# end inside it; the judged window is then the run's last 32 cycles, whose mean phase error is the
# static error the walk leaves (int_phase_mean; a code is about 0.5 ps there). Own run folder. Cost:
# about 3 to 6 core-hours (doc/failures/settle-cost.md, "The fine trim's walk in transistors").
settle-fine-tt: settle-build
	SETTLE_FINE=256 SETTLE_CASES=int SETTLE_TAIL_TAUS=20 \
	  signoff sim signoff/alpcap.toml settle --corner tt --out $(BUILD)/signoff/settle_fine_tt
# logic-plot: the fine trim's walk of the bench logic's case "fine trim" (make logic-plot after
# signoff sim ... logic), captioned with the run's date and commit; the null is the bench's own figure.
.PHONY: logic-plot
logic-plot:
	d=$(BUILD)/signoff/alpcap.sim.logic/spec/logic/tt; \
	null=$$(sed -n 's/.*(null \([0-9.]*\)).*/\1/p' $$d/command.log | head -1); \
	[ -n "$$null" ] || { echo "logic-plot: no null in $$d/command.log"; exit 1; }; \
	/usr/bin/python3 tools/plot_fine.py $$d/logic_fine.txt plots/fine_walk.png $$null \
	  "bench logic, case fine trim, typed loop (tests/cases/loop_typed.txt), $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD): pllsim (model) with the Verilated logic"


# lock_tt's d_cosim top (benches/lock_cosim.sv: the whole logic and the check that its codes stay the
# codes tied to the pins), built with the logic's images by make build (make loop, make test).
LOCK_VVP := $(BUILD)/lock/lock_cosim.vvp
.PHONY: lock-build
build: $(LOCK_VVP)
lock-build: $(LOCK_VVP)
$(LOCK_VVP): benches/lock_cosim.sv rtl/alpcap_cosim.sv $(wildcard rtl/*.sv)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s lock_cosim -o $@ benches/lock_cosim.sv $(sort rtl/alpcap_cosim.sv $(wildcard rtl/*.sv))

# The lock transient (plots/lock_tt.png) from a lock_tt run folder, captioned with the run's bench,
# corner, date (its waveform file's) and commit, which must be given: the commit the run was made at,
# not HEAD's. make lock-plot LOCK_RUN=build/signoff/alpcap.sim.lock_tt LOCK_COMMIT=abc1234
LOCK_RUN ?= $(BUILD)/signoff/alpcap.sim.lock_tt
.PHONY: lock-plot
lock-plot:
	@test -n "$(LOCK_COMMIT)" || { echo "lock-plot: give LOCK_COMMIT, the commit of the run in $(LOCK_RUN)"; exit 1; }
	/usr/bin/python3 tools/plot_lock.py $(LOCK_RUN)/spec/lock_tt/tt/lock_wave.txt plots/lock_tt.png \
	  "bench lock_tt, corner tt, $$(date -u -r $(LOCK_RUN)/spec/lock_tt/tt/lock_wave.txt +%Y-%m-%d), commit $(LOCK_COMMIT), schematic"
	python3 tools/records.py stamp-png plots/lock_tt.png "bench lock_tt, corner tt, schematic: run of $$(date -u -r $(LOCK_RUN)/spec/lock_tt/tt/lock_wave.txt +%F) at commit $(LOCK_COMMIT)"


# The model bench's fractional step near N = 10 (review G7) at one corner (make model-plot-frac-tt
# after make model-tt): pllsim's step 11.4 -> 10.26 from the searched lock, with its corner, date and
# commit.
model-plot-frac-%:
	/usr/bin/python3 benches/model/plot_step.py $(BUILD)/signoff/alpcap.sim.model/spec/model/$*/step_11.4_to_10.26.txt plots/model_step_frac_$*.png \
	  "bench model, corner $*, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD): pllsim (model) on the blocks' measured parameters, searched lock at N 11.4, step to 10.26 (fractional class)"
	python3 tools/records.py stamp-png plots/model_step_frac_$*.png "bench model, corner $*: run of $$(date -u +%F) at commit $$(git rev-parse --short HEAD)"
# pllsim's model bench again on the parameters that the last make model-CORNER measured (no decks;
# about a minute): the steps, the linear figures at their ends, the offset cases. Its waveforms go
# to build/model-replay-CORNER/.
model-replay-%: model
	@test -f $(BUILD)/signoff/alpcap.sim.model/spec/model/$*/params.txt || { echo "no parameters at corner $*: make model-$* first"; exit 1; }
	mkdir -p $(BUILD)/model-replay-$*
	build/model/pllsim model $(BUILD)/signoff/alpcap.sim.model/spec/model/$*/params.txt $(BUILD)/model-replay-$*


# Divider f_max (review G2): bench div_fmax (benches/div_fmax.sp) sweeps the input upward to the
# first misdivision; bench div_ring_top (benches/sizing/div_ring_top.sp) reads the highest frequency
# the loop can reach (coarse 3, band 31, VC = vdd). One target a corner and temperature, each with
# its own run folder: make div-fmax-ff-m40, div-ring-top-ss-125 (m40 = -40 C); div-fmax-tt is tt at
# 25 C. make div-fmax-all runs every point one after the other (about half a core-minute a point
# for the ring, 10 for a sweep of 8 steps) and writes doc/div-fmax.md and plots/div_fmax.png
# (make div-fmax-table: both from the run folders there are).
DIV_FMAX_POINTS := tt-m40 tt-25 tt-125 ss-m40 ss-125 ff-m40 ff-125
div_corner = $(word 1,$(subst -, ,$(1)))
div_temp = $(subst m,-,$(word 2,$(subst -, ,$(1))))
.PHONY: div-fmax-tt div-fmax-all div-fmax-table $(DIV_FMAX_POINTS:%=div-fmax-%) $(DIV_FMAX_POINTS:%=div-ring-top-%)
div-fmax-tt: div-fmax-tt-25
# Each run folder gets stamp.txt: the commit and date at the run's start, "-dirty" after the commit
# if benches/, spice/ or signoff/ differed from it (tools/div_fmax_table.py refuses such a run).
div_stamp = commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- benches spice signoff || echo -dirty) date $$(date -u +%F)
$(DIV_FMAX_POINTS:%=div-fmax-%):
	s="$(div_stamp)"; d=$(BUILD)/signoff/div_fmax_$(subst -,_,$(@:div-fmax-%=%)); \
	signoff sim signoff/alpcap.toml div_fmax -j 1 --corner $(call div_corner,$(@:div-fmax-%=%)) \
	  --at temp=$(call div_temp,$(@:div-fmax-%=%)) --out $$d && echo "$$s" > $$d/stamp.txt
$(DIV_FMAX_POINTS:%=div-ring-top-%):
	s="$(div_stamp)"; d=$(BUILD)/signoff/div_ring_top_$(subst -,_,$(@:div-ring-top-%=%)); \
	signoff sim signoff/alpcap.toml div_ring_top -j 1 --corner $(call div_corner,$(@:div-ring-top-%=%)) \
	  --at temp=$(call div_temp,$(@:div-ring-top-%=%)) --out $$d && echo "$$s" > $$d/stamp.txt
div-fmax-all:
	for p in $(DIV_FMAX_POINTS); do $(MAKE) div-ring-top-$$p div-fmax-$$p || exit 1; done
	$(MAKE) div-fmax-table
div-fmax-table:
	python3 tools/div_fmax_table.py $(BUILD)/signoff doc/div-fmax.md
	$(PLOT_PY) tools/plot_div_fmax.py $(BUILD)/signoff plots/div_fmax.png
# Above the grid's top at the slowest point (ss, 125 C): the sweep from 23.5 GHz on in 5 % steps,
# one by one, to the first miss (at most 12 steps, to 40 GHz); doc/div-fmax.md quotes it.
.PHONY: div-fmax-above-ss-125
div-fmax-above-ss-125:
	s="$(div_stamp)"; d=$(BUILD)/signoff/div_fmax_above_ss_125; \
	signoff sim signoff/alpcap.toml div_fmax -j 1 --corner ss --at temp=125 --at f0=23.521e9 \
	  --at stride=1 --at nstep=12 --out $$d && echo "$$s" > $$d/stamp.txt
# Margins at the least ratio's point (ff, -40 C), one step at 1.1 x the ring's top (18.75 GHz):
# the ring's swing cut to 0.3 V, and the wire loads doubled; doc/div-fmax.md quotes them.
.PHONY: div-fmax-margin-ff-m40
div-fmax-margin-ff-m40:
	s="$(div_stamp)"; d=$(BUILD)/signoff/div_fmax_pp03_ff_m40; \
	signoff sim signoff/alpcap.toml div_fmax -j 1 --corner ff --at temp=-40 --at f0=18.75e9 \
	  --at nstep=1 --at ring_pp=0.3 --out $$d && echo "$$s" > $$d/stamp.txt
	s="$(div_stamp)"; d=$(BUILD)/signoff/div_fmax_cw2_ff_m40; \
	signoff sim signoff/alpcap.toml div_fmax -j 1 --corner ff --at temp=-40 --at f0=18.75e9 \
	  --at nstep=1 --at cwire=0.3e-15 --out $$d && echo "$$s" > $$d/stamp.txt


# vco_noise (review G1): the tuning path's noise at the osc bench's 4 GHz point. make vco-noise-tt
# (25 C), vco-noise-ss (125 C), vco-noise-ff (-40 C): osc at that corner and temperature, then
# vco_noise at its k4g, b4g, vc_4g (read from the osc run's log). About 3 core-minutes, two runs one
# after the other.
# Each run folder F gets a file F.run beside it naming the commit and date of the run (signoff empties
# F itself), which make vco-vcr-doc and the noise plot quote.
VCO_STAMP = mkdir -p $(BUILD)/signoff && echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches signoff || echo ' with uncommitted changes'), $$(date -u +%F)" > $(1).run
VCO_NOISE_TEMP_tt := 25
VCO_NOISE_TEMP_ss := 125
VCO_NOISE_TEMP_ff := -40
.PHONY: vco-noise-tt vco-noise-ss vco-noise-ff
vco-noise-tt vco-noise-ss vco-noise-ff: vco-noise-%:
	$(MAKE) --no-print-directory vco-noise-run C=$* OSC=osc NOISE=vco_noise
.PHONY: vco-noise-run
vco-noise-run:
	@test -n "$(C)" -a -n "$(OSC)" -a -n "$(NOISE)" || { echo "vco-noise-run needs C, OSC, NOISE"; exit 1; }
	@$(call VCO_STAMP,$(BUILD)/signoff/$(NOISE)-$(C))
	signoff sim signoff/alpcap.toml $(OSC) --corner $(C) --at temp=$(VCO_NOISE_TEMP_$(C)) --out $(BUILD)/signoff/$(NOISE)-osc-$(C)
	@log=$$(ls $(BUILD)/signoff/$(NOISE)-osc-$(C)/spec/$(OSC)/*/run.log); \
	k=$$(sed -n 's/^k4g = //p' $$log); b=$$(sed -n 's/^b4g = //p' $$log); v=$$(sed -n 's/^vc_4g = //p' $$log); \
	test -n "$$k" -a -n "$$b" -a -n "$$v" || { echo "no k4g, b4g, vc_4g in $$log"; exit 1; }; \
	echo "signoff sim signoff/alpcap.toml $(NOISE) --corner $(C) --at temp=$(VCO_NOISE_TEMP_$(C)) --at k=$$k --at b=$$b --at vc=$$v"; \
	signoff sim signoff/alpcap.toml $(NOISE) --corner $(C) --at temp=$(VCO_NOISE_TEMP_$(C)) --at k=$$k --at b=$$b --at vc=$$v --out $(BUILD)/signoff/$(NOISE)-$(C)

# doc/vco-vcr.md's tables from the runs of make osc-datasheet (the nine osc runs, build/signoff/osc-all)
# and make vco-noise-tt, vco-noise-ss (and vco-noise-ff, and the -40 C points in build/signoff/
# vco_noise-ttm40, -ssm40, -ffm40 where they were run with signoff sim); and plots/vco_tuning_noise.png
# from the noise runs. Each run is named by its commit and date; a missing run is an error.
.PHONY: vco-vcr-doc
vco-vcr-doc:
	@S=$(BUILD)/signoff; test -d $$S/osc-all -a -f $$S/osc-all/sources.commit || { echo "no osc run: make osc-datasheet"; exit 1; }; \
	run="signoff sim signoff/alpcap.toml osc --corner tt,ss,ff --at temp=-40,25,125 (commit $$(cat $$S/osc-all/sources.commit), $$(cat $$S/osc-all/run.date))"; \
	noise=""; for c in tt ss; do f=$$S/vco_noise-$$c; test -d $$f -a -f $$f.run || { echo "no $$f: make vco-noise-$$c"; exit 1; }; \
	  noise="$$noise --noise $$f --noise-run 'vco_noise $$c ($$(cat $$f.run))'"; done; \
	for c in ff ttm40 ssm40 ffm40; do f=$$S/vco_noise-$$c; test -d $$f -a -f $$f.run || continue; \
	  noise="$$noise --noise $$f --noise-run 'vco_noise $$c ($$(cat $$f.run))'"; done; \
	eval python3 benches/vco_vcr_table.py --osc $$S/osc-all --osc-run "'$$run'" $$noise > $(BUILD)/vco-vcr-tables.md && \
	python3 benches/vco_vcr_doc.py doc/vco-vcr.md $(BUILD)/vco-vcr-tables.md && \
	$(PLOT_PY) benches/plot_vco_noise.py plots/vco_tuning_noise.png \
	  --run "tt 25 C" $$(ls -d $$S/vco_noise-tt/spec/vco_noise/*/) \
	  --run "ss 125 C" $$(ls -d $$S/vco_noise-ss/spec/vco_noise/*/) \
	  --caption "bench vco_noise on spice/vco.sp ($$(cat $$S/vco_noise-tt.run)), tt 25 C and ss 125 C at osc's 4 GHz points; schematic"


# The judgements of the benches agree and settle alone (review G11, G12): their Python tests, in
# seconds (the model against itself with its pumps scaled needs pllsim: built first). make model-test
# runs them too, with the rest of the model's tests.
.PHONY: judge-test
judge-test: model
	python3 -m unittest tests/model/test_measure.py tests/model/test_settle.py

# The lock-mode plot of one corner's agree run (make agree-lock-plot-tt after make agree-tt): the
# responses to the step in lock mode (review G11), captioned as agree-plot's.
agree-lock-plot-%:
	/usr/bin/python3 benches/model/plot_agree.py $(BUILD)/signoff/alpcap.sim.agree/spec/agree/$*/agree_lock_compare.txt plots/agree_lock_$*.png \
	  "bench agree, corner $*, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD): whole transistor deck (schematic) against pllsim (model) from the deck's state, 100 ps REF step, lock mode (ACQ pin low); lock_gain_error_pct = $$(sed -n 's/^lock_gain_error_pct = //p' $(BUILD)/signoff/alpcap.sim.agree/spec/agree/$*/command.log)"


# Pumps' net charge, pulse alignment and the DACs under mismatch (review G3, G4, G5). Each target is one
# bench at one corner in its own run folder (build/signoff/BENCH_CORNER[_VC]), so two can run at once.
#   make charge-CORNER-VC   bench charge (benches/charge.sp) at CORNER = tt, ss, ff and VC = VZ = lo
#                           (0.2 V), mid (0.35 V), top (VDD - 0.2 V); about 10 core-minutes each
#   make charge-all         the nine of them, two at a time (make -j2 charge-all)
#   make dac-CORNER         bench dac (benches/dac.sp), the DACs as drawn
#   make dac-mm-CORNER      bench dac_mm (benches/dac_mm.py): the same deck at mismatch seeds 0..8
#   make pumps-doc          doc/pumps-charge.md from the runs' spec/values.csv (tools/pumps_table.py)
CHARGE_VC_lo := --at vcx=0.2
CHARGE_VC_mid := --at vcx=0.35
CHARGE_VC_top := --at top=1
CHARGE_TARGETS := $(foreach c,tt ss ff,$(foreach v,lo mid top,charge-$(c)-$(v)))
# run.stamp: the commit at the run's start (with -dirty when spice/, benches/ or the configuration
# differed from it) and the date, written once the run has passed; tools/pumps_table.py names each run
# by it.
PUMPS_ID = id="commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches signoff/alpcap.toml || echo -dirty) date $$(date -u +%Y-%m-%d)"
PUMPS_STAMP = echo "$$id" >
.PHONY: charge-all $(CHARGE_TARGETS) dac-tt dac-ss dac-ff dac-mm-tt dac-mm-ss dac-mm-ff pumps-doc
charge-all: $(CHARGE_TARGETS)
$(CHARGE_TARGETS): charge-%:
	@c=$$(echo $* | cut -d- -f1); v=$$(echo $* | cut -d- -f2); $(PUMPS_ID); \
	signoff sim signoff/alpcap.toml charge --corner $$c $(CHARGE_VC_$(lastword $(subst -, ,$*))) --out $(BUILD)/signoff/charge_$${c}_$$v && \
	$(PUMPS_STAMP) $(BUILD)/signoff/charge_$${c}_$$v/run.stamp
dac-tt dac-ss dac-ff: dac-%:
	$(PUMPS_ID); signoff sim signoff/alpcap.toml dac --corner $* --out $(BUILD)/signoff/dac_$* && $(PUMPS_STAMP) $(BUILD)/signoff/dac_$*/run.stamp
dac-mm-tt dac-mm-ss dac-mm-ff: dac-mm-%:
	$(PUMPS_ID); signoff sim signoff/alpcap.toml dac_mm --corner $* --out $(BUILD)/signoff/dac_mm_$* && $(PUMPS_STAMP) $(BUILD)/signoff/dac_mm_$*/run.stamp
pumps-doc:
	python3 tools/pumps_table.py $(BUILD)/signoff > doc/pumps-charge.md.new
	mv doc/pumps-charge.md.new doc/pumps-charge.md

# The pumps' leg servos at rest and after a kick on each gate (review G3; sizing deck
# benches/sizing/cp_servo.sp, no row): make cp-servo-CORNER-POINT, POINT lo, mid, top as for charge.
CP_SERVO_TARGETS := $(foreach c,tt ss ff,$(foreach v,lo mid top,cp-servo-$(c)-$(v)))
.PHONY: $(CP_SERVO_TARGETS)
$(CP_SERVO_TARGETS): cp-servo-%:
	@c=$$(echo $* | cut -d- -f1); v=$$(echo $* | cut -d- -f2); \
	signoff sim signoff/alpcap.toml cp_servo --corner $$c $(CHARGE_VC_$(lastword $(subst -, ,$*))) --out $(BUILD)/signoff/cp_servo_$${c}_$$v
# The candidate Ip DAC of review G5, studied alone (spice/bias.sp is not changed by it):
#   make bias-ipdac-CORNER      bench bias_ipdac (benches/sizing/bias_ipdac.sp): every code, as drawn
#   make bias-ipdac-mm-CORNER   bench bias_ipdac_mm (benches/sizing/bias_ipdac_mm.py): the candidate and
#                               the drawn block's Ip DAC at mismatch seeds 0..8 (3 to 6 minutes a corner)
.PHONY: bias-ipdac-tt bias-ipdac-ss bias-ipdac-ff bias-ipdac-mm-tt bias-ipdac-mm-ss bias-ipdac-mm-ff
bias-ipdac-tt bias-ipdac-ss bias-ipdac-ff: bias-ipdac-%:
	$(PUMPS_ID); signoff sim signoff/alpcap.toml bias_ipdac --corner $* --out $(BUILD)/signoff/bias_ipdac_$* && $(PUMPS_STAMP) $(BUILD)/signoff/bias_ipdac_$*/run.stamp
bias-ipdac-mm-tt bias-ipdac-mm-ss bias-ipdac-mm-ff: bias-ipdac-mm-%:
	$(PUMPS_ID); signoff sim signoff/alpcap.toml bias_ipdac_mm --corner $* --out $(BUILD)/signoff/bias_ipdac_mm_$* && $(PUMPS_STAMP) $(BUILD)/signoff/bias_ipdac_mm_$*/run.stamp
# The candidate pump-3 trims of review G5, studied alone (spice/bias.sp is not changed by them):
#   make bias-trim-CORNER       bench bias_trim (benches/sizing/bias_trim.sp): TZ and TS at every code
#   make bias-trim-mm-CORNER    bench bias_trim_mm (benches/sizing/bias_trim_mm.py): both at mismatch
#                               seeds 0..8 beside the drawn block's trims
.PHONY: bias-trim-tt bias-trim-ss bias-trim-ff bias-trim-mm-tt bias-trim-mm-ss bias-trim-mm-ff
bias-trim-tt bias-trim-ss bias-trim-ff: bias-trim-%:
	$(PUMPS_ID); signoff sim signoff/alpcap.toml bias_trim --corner $* --out $(BUILD)/signoff/bias_trim_$* && $(PUMPS_STAMP) $(BUILD)/signoff/bias_trim_$*/run.stamp
bias-trim-mm-tt bias-trim-mm-ss bias-trim-mm-ff: bias-trim-mm-%:
	$(PUMPS_ID); signoff sim signoff/alpcap.toml bias_trim_mm --corner $* --out $(BUILD)/signoff/bias_trim_mm_$* && $(PUMPS_STAMP) $(BUILD)/signoff/bias_trim_mm_$*/run.stamp

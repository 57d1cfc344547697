# ALPCAP: builds what the benches need, runs the loop and the tests.
#   make setup   checks and installs what the project uses (apt packages too)
#   make loop    the main job: the whole transistor loop, typical corner (signoff sim lock_tt)
#   make test    every test: build, the project's own tests, signoff run on signoff/alpcap.toml, pending list
SHELL := /bin/bash
ROOT  := $(CURDIR)
BUILD := $(ROOT)/build

.PHONY: all build setup loop test own-tests signoff pending plots results clean

all: build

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
# R8); their log is printed after it and any failure of theirs fails the target.
test: setup build
	@set -o pipefail; status=0; mkdir -p $(BUILD); \
	( s=0; bash tests/rtl/run.sh || s=1; $(SUBMAKE) -f model/Makefile check || s=1; \
	  bash tests/cosim/run.sh || s=1; exit $$s ) > $(BUILD)/own-tests.log 2>&1 & own=$$!; \
	signoff run signoff/alpcap.toml 2>&1 | tee $(BUILD)/signoff.log || status=1; \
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
results:
	python3 tools/results.py $(BUILD)/signoff/alpcap/spec "$$(git rev-parse --short HEAD)" "$$(date -u -r $(BUILD)/signoff/alpcap/spec/values.csv +%Y-%m-%d)" > doc/results.md.new
	mv doc/results.md.new doc/results.md
	python3 tools/ci_table.py $(BUILD)/signoff/alpcap/spec "$$(git rev-parse --short HEAD)" "$$(date -u -r $(BUILD)/signoff/alpcap/spec/values.csv +%Y-%m-%d)" > doc/ci-time.md.new
	mv doc/ci-time.md.new doc/ci-time.md

# The lock transient from the lock_tt run that `make loop` (or `make test`) leaves in build/signoff/.
plots:
	/usr/bin/python3 tools/plot_lock.py $(BUILD)/signoff/alpcap.sim.lock_tt/spec/lock_tt/tt/lock_wave.txt plots/lock_tt.png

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

# The bench agree (model against the whole transistor deck's phase step, row agreement; the whole
# run runs it too), one target a corner.
.PHONY: agree-tt agree-ss agree-ff
agree-tt agree-ss agree-ff: agree-%: model
	signoff sim signoff/alpcap.toml agree --corner $*
# Its plot at one corner (make agree-plot-tt after make agree-tt): each REF edge's response to the step
# in the whole transistor deck and in pllsim, captioned with the run's corner, date and commit.
agree-plot-%:
	/usr/bin/python3 benches/model/plot_agree.py $(BUILD)/signoff/alpcap.sim.agree/spec/agree/$*/agree_compare.txt plots/agree_$*.png \
	  "bench agree, corner $*, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD): whole transistor deck (schematic) against pllsim (model) from the deck's state, 100 ps REF step, acquisition mode; step_error_pct = $$(sed -n 's/^step_error_pct = //p' $(BUILD)/signoff/alpcap.sim.agree/spec/agree/$*/command.log)"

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

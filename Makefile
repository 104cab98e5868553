SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot
SIGNOFF_JOBS ?= $(shell nproc)

.PHONY: all rtl synth layout plots curves offset sample points flow test tcltest signoff demo charge crossings clean FORCE

all: rtl synth layout

rtl: build/julmon_ctrl.vvp

build/julmon_ctrl.vvp: rtl/julmon_ctrl.sv benches/julmon_ctrl_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s julmon_ctrl_cosim -o $@ $^

# synthesis check of the control logic on generic gates
synth: build/julmon_ctrl.synth.v

build/julmon_ctrl.synth.v: rtl/julmon_ctrl.sv
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/julmon_ctrl.synth.log \
		-p "read_slang $<; synth -top julmon_ctrl; check -assert; write_verilog -noattr $@"

# julmon_ctrl through the stock OpenROAD flow, with its route violations and slack; not part
# of all, because the flow bench of signoff/julmon.toml runs it
flow:
	tclsh flow/run_flow.tcl build/flow

# the drawn core: one Magic run draws every cell, checks it with Magic's own DRC and writes
# its GDS; the rhigh implant layers that Magic leaves out are added afterwards
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := acc_cell transducer_amp transducer_path
layout: build/gds/drawn.stamp

build/gds/drawn.stamp: layout/julmon_core.tcl layout/rhigh_layers.py
	@mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/julmon_core.tcl > magic.log 2>&1 \
		|| { tail -n 30 magic.log; exit 1; }
	for cell in transducer_amp transducer_path; do $(PYTHON_EXE) layout/rhigh_layers.py build/gds/$$cell.gds || exit 1; done
	touch $@

# the layout picture and the datasheet's plots in doc/; the plots read the recorded runs and
# the waveforms of make demo, and matplotlib is installed into build/venv
PLOTS := doc/transfer_curve.png doc/calibrated_error.png doc/demo_decay.png
DEMO_WAVEFORM := build/demo/spec/demo/tt/demo_waveform.txt
MATPLOTLIB := matplotlib==3.10.9

plots: doc/core_layout.png $(PLOTS)

build/venv/plots.stamp:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet $(MATPLOTLIB)
	touch $@

$(PLOTS) &: doc/plots.py runs/model_curve.txt runs/transistor_points.txt build/venv/plots.stamp
	@test -f $(DEMO_WAVEFORM) || { echo "$(DEMO_WAVEFORM) is missing; run make demo first"; exit 1; }
	build/venv/bin/python doc/plots.py runs/model_curve.txt runs/transistor_points.txt $(DEMO_WAVEFORM) doc

# the model's transfer curve at every corner (about a minute a corner), recorded
curves: all
	@mkdir -p runs build/curves
	@set -o pipefail; commit=$$(git rev-parse --short HEAD); \
	{ echo "# written by make curves at $$commit: signoff sim signoff/julmon.toml model_curve --corner CORNER"; \
	for corner in $(CORNERS); do \
		signoff sim signoff/julmon.toml model_curve --corner $$corner --out build/curves/$$corner \
			> build/curves/$$corner.log 2>&1 || { echo "model_curve $$corner failed, see build/curves/$$corner.log" >&2; exit 1; }; \
		log=build/curves/$$corner/spec/model_curve/$$corner/command.log; \
		[ $$(grep -c '^curve ' $$log) -eq 42 ] || { echo "$$log holds no whole curve" >&2; exit 1; }; \
		echo "corner $$corner"; \
		grep -E '^(param_[a-z0-9_]+|step_(fine|fast)_db) = |^curve ' $$log; \
	done; } > build/curves/model_curve.txt
	mv build/curves/model_curve.txt runs/model_curve.txt

# the offset bench's fixed-seed samples at tt (10 to 20 minutes on four cores), recorded
offset: all
	@mkdir -p runs build
	@set -o pipefail; commit=$$(git rev-parse --short HEAD); \
	signoff sim signoff/julmon.toml offset --corner tt --samples 30 --out build/offset -j 4 \
		> build/offset.log 2>&1 || { echo "offset failed, see build/offset.log" >&2; exit 1; }; \
	{ echo "# written by make offset at $$commit: signoff sim signoff/julmon.toml offset --corner tt --samples 30"; \
	for sample in $$(seq 30); do \
		log=build/offset/spec/offset/tt_sample_$$sample/run.log; \
		awk -v sample=$$sample '/^(vos_mv|shift_mv|threshold_mv) = / { value[$$1] = $$3 } \
			END { if (!("vos_mv" in value) || !("shift_mv" in value) || !("threshold_mv" in value)) exit 1; \
			printf "sample %d vos_mv=%s shift_mv=%s threshold_mv=%s\n", sample, \
				value["vos_mv"], value["shift_mv"], value["threshold_mv"] }' $$log \
			|| { echo "$$log holds no whole set of figures" >&2; exit 1; }; \
	done; } > build/offset.txt
	mv build/offset.txt runs/offset.txt

# two named fixed-seed mismatch samples converted at tt beside their model, recorded
# (about 20 minutes on eight cores)
SAMPLES ?= 3 29
sample: all
	@mkdir -p runs build
	@set -o pipefail; commit=$$(git rev-parse --short HEAD); \
	SAMPLES="$(SAMPLES)" signoff sim benches/sample.toml sample --corner tt --samples 2 --out build/sample \
		> build/sample.log 2>&1 || { echo "sample failed, see build/sample.log" >&2; exit 1; }; \
	{ echo "# written by make sample at $$commit: SAMPLES=\"$(SAMPLES)\" signoff sim benches/sample.toml sample --corner tt --samples 2"; \
	for run in 1 2; do \
		log=build/sample/spec/sample/tt_sample_$$run/command.log; \
		grep -E '^(sample|code_[0-9p]+mv|model_code_[0-9p]+mv|count_[0-9p]+mv|model_count_[0-9p]+mv|err_10mv_(cont|code)_db|model_err_10mv_db|vos_mv|param_[a-z0-9_]+) = ' $$log \
			|| { echo "$$log holds no figures" >&2; exit 1; }; \
		grep -q '^model_err_10mv_db = ' $$log || { echo "$$log holds no model error" >&2; exit 1; }; \
	done; } > build/sample.txt
	mv build/sample.txt runs/sample.txt

# codes and counts of the transistor conversions of the last sign-off run in TREE, recorded
TREE ?= .
points:
	@mkdir -p runs build
	tclsh tools/points.tcl $(TREE) > build/transistor_points.txt
	mv build/transistor_points.txt runs/transistor_points.txt

doc/core_layout.png: layout/plot_layout.py build/gds/drawn.stamp
	$(PYTHON_EXE) layout/plot_layout.py $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp $@ \
		$(DRAWN:%=build/gds/%.gds)

# the configurations run side by side, each into its own log, printed as each one ends
test: all
	@set -o pipefail; status=0; passed=0; failed=0; \
	if tclsh tests/all.tcl; then passed=$$((passed+1)); else failed=$$((failed+1)); status=1; fi; \
	mkdir -p build/test; pids=""; \
	for config in $(CONFIGS); do \
		log=build/test/$$(basename $$config .toml).log; \
		signoff run $$config -j $(SIGNOFF_JOBS) > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	set -- $$pids; \
	for config in $(CONFIGS); do \
		pid=$$1; shift; \
		if wait $$pid; then result=0; else result=1; fi; \
		echo "== signoff run $$config"; cat build/test/$$(basename $$config .toml).log; \
		if [ $$result -eq 0 ]; then passed=$$((passed+1)); else failed=$$((failed+1)); status=1; fi; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "suites: $$passed passed, $$failed failed"; \
	exit $$status

tcltest:
	tclsh tests/all.tcl

# one conversion at tt, with its code and nominal dB value; its waveforms stay in build/demo
# for make plots
demo: all
	signoff sim signoff/julmon.toml demo --corner tt --out build/demo

# net charge per pulse on vc; recorded, not a row
charge:
	@mkdir -p runs
	@set -o pipefail; for corner in $(CORNERS); do \
		signoff sim signoff/julmon.toml charge --corner $$corner; \
	done | tee runs/charge.txt

# each block's shortest bench at the corners where the ranges cross; recorded, failures too
# (make -j4 crossings runs the corners side by side)
CROSSING_CORNERS := ss_cold_3v6 ff_hot_3v0 ff_cold_wcs ss_hot_bcs
CROSSING_BENCHES := phases charge leak transducer_dc stab_transducer stab_follower cmp_func cmp_trip cmp_noise

crossings: $(CROSSING_CORNERS:%=build/crossings/%.txt)
	@mkdir -p runs
	{ echo "# written by make crossings: signoff sim benches/crossings.toml BENCH --corner CORNER"; cat $^; } > runs/crossings.txt

build/crossings/%.txt: all FORCE
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
		out=$$(signoff sim benches/crossings.toml $$bench --corner $* --out build/crossings/$*_$$bench 2>&1); \
		status=$$?; \
		echo "$$out" | grep -v '^Not a sign-off'; \
		[ $$status -eq 0 ] || echo "$$bench $*: exit $$status"; \
	done > $@

FORCE:

clean:
	rm -rf build

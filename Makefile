PYTHON ?= python3
SHELL := /bin/bash
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CTRL_SPICE := build/ctrl/karso_ctrl.spice
KIT_CELLS := build/kit/karso_cells.spice build/kit/bench_cells.spice
STIMULUS := $(patsubst %,benches/stim/%.spice,rw_pattern hold_pattern hold_pattern_settled read_path write_path power)

.PHONY: all setup build ctrl kit sizing layout path picture plots stimulus params run test checks signoff crossings flow flow_picture clean

all: build

build: setup ctrl kit sizing layout path

# python packages that the scripts and tests import
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib

ctrl: $(CTRL_SPICE)

$(CTRL_SPICE): rtl/karso_ctrl.sv rtl/synth.tcl scripts/ctrl_spice.py scripts/kit_cells.py
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl
	$(PYTHON) scripts/ctrl_spice.py build/ctrl/karso_ctrl.json $@ --prefix karso_hd_

# kit cells of the controller and of the benches, renamed so that signoff keeps their junction areas
kit: $(KIT_CELLS)

build/kit/karso_cells.spice: $(CTRL_SPICE) scripts/kit_cells.py
	mkdir -p build/kit
	$(PYTHON) scripts/kit_cells.py $@ --prefix karso_hd_ --uses $(CTRL_SPICE)

build/kit/bench_cells.spice: benches/karso_harness.spice benches/sense_offset.sp scripts/kit_cells.py
	mkdir -p build/kit
	$(PYTHON) scripts/kit_cells.py $@ --prefix bench_hd_ --uses benches/karso_harness.spice benches/sense_offset.sp

sizing: build/sizing/footer.json

# array of the path benches, typed out from the macro's
path: build/path/karso_array_path.spice

build/path/karso_array_path.spice: cells/karso.spice scripts/path_array.py
	mkdir -p build/path
	$(PYTHON) scripts/path_array.py cells/karso.spice $@

build/sizing/footer.json: sizing/*.py cells/bitcell.spice
	mkdir -p build/sizing
	$(PYTHON) sizing/kit_devices.py build/sizing/devices.json
	$(PYTHON) sizing/footer.py build/sizing/devices.json --out $@

layout: build/layout/column.gds

build/layout/column.gds: layout/column.py cells/bitcell.spice cells/footer_share.spice cells/precharge.spice cells/mux_leg.spice cells/sense_amp.spice
	mkdir -p build/layout
	$(PYTHON_EXE) layout/column.py $@

# committed picture of the column, drawn again only on request
picture: build/layout/column.gds
	$(PYTHON_EXE) layout/picture.py $< doc/column.png

# controller through the stock OpenROAD flow, in build/flow
flow: ctrl
	$(PYTHON) flow/run_flow.py

# committed picture of the routed controller, drawn again only on request
flow_picture:
	$(PYTHON_EXE) layout/picture.py build/flow/results/sky130hd/karso_ctrl/base/6_final.gds doc/karso_ctrl.png \
		--width 480 --layers '$$FLOW_HOME/platforms/sky130hd/sky130hd.lyp'

# committed plots of the datasheet, drawn again only on request from the output of signoff run
plots:
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/karso --out doc

# committed stimulus, typed out again only when its generator changes
stimulus: $(STIMULUS)

benches/stim/%.spice: benches/pattern.py
	$(PYTHON) benches/pattern.py stimulus $* $@

# the model's typical parameters from the model bench at tt (committed, made again only on request)
MODEL_RUN := build/signoff/model_params

params: build
	$(SIGNOFF) sim signoff/karso.toml model --corner tt --out $(MODEL_RUN)
	$(PYTHON) benches/model.py export $(MODEL_RUN)/spec/model/tt/karso.params model/typical.params

# main job: the pattern test at the typical corner
run: build
	$(SIGNOFF) sim signoff/karso.toml rw_pattern --corner tt

# the tests, the CPU of each bench, then the CPU and wall time of everything make test ran, build included
test:
	@start=$$(date +%s); status=0; mkdir -p build/signoff; rm -f build/bench_cpu.stop; \
	$(PYTHON) scripts/bench_cpu.py watch build/signoff build/bench_cpu.json --stop build/bench_cpu.stop & watcher=$$!; \
	$(MAKE) --no-print-directory checks || status=$$?; \
	touch build/bench_cpu.stop; wait $$watcher || status=1; \
	$(PYTHON) scripts/bench_cpu.py report build/bench_cpu.json || status=1; \
	times > build/test_times.txt; \
	$(PYTHON) scripts/test_time.py build/test_times.txt $$start $$(date +%s); \
	exit $$status

checks: build
	$(PYTHON) -m pytest -q tests
	@echo "== implant enclosure of the drawn column, which signoff's DRC does not report"
	$(PYTHON_EXE) layout/implants.py build/layout/column.gds
	@status=0; for config in $(CONFIGS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || status=1; \
		table=build/signoff/$$(basename $$config .toml)/spec/table.md; \
		if [ -f $$table ]; then echo "== rows of $$config as signoff tabled them"; cat $$table; fi; done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status

signoff: build
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# crossings of the specification's ranges, run once outside CI: each block's shortest benches at
# slow and cold, fast and hot at low supply, and the skewed corners at both ends. The wire loads
# against the transistors need corners of their own, because signoff takes --at only for a
# parameter that the deck itself names, and run from a scratch configuration (design notes).
CROSSING_BENCHES := hold_leakage hold_snm read_snm sense_offset read_path write_path
CROSSINGS := ss_cold: ff_hot:vdd=1.62 sf_hot:temp=-40 sf_hot: fs_hot:temp=-40 fs_hot:

crossings: build
	mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for crossing in $(CROSSINGS); do \
		corner=$${crossing%%:*}; at=$${crossing#*:}; name=$$bench.$$corner$${at:+.$$at}; \
		echo "== $$name"; \
		$(SIGNOFF) sim signoff/karso.toml $$bench --corner $$corner $${at:+--at $$at} -j 2 \
			--out build/crossings/$$name > build/crossings/$$name.log 2>&1; \
		grep -v '^Not a sign-off' build/crossings/$$name.log; \
	done; done

clean:
	rm -rf build

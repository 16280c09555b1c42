# Akepyr build and test entry points

PYTHON ?= python3
CONFIG := signoff/akepyr.toml
COSIM  := build/cosim/akepyr_ctrl.so
RTL    := rtl/akepyr_ctrl.sv
BENCH  ?= convert_mid
CORNER ?= typ
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT  := build/layout/ca_core.gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all setup cosim model-sweep lamp-bench layout layout-png test check release demo sim crossings leak vbase flow plots clean

all: cosim

# vlnggen names its library after a .v source and finds none among .sv files, so it writes
# .so and we rename it
$(COSIM): cosim/akepyr_ctrl_cosim.sv $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wall --top-module akepyr_ctrl_cosim \
		../../cosim/akepyr_ctrl_cosim.sv ../../rtl/akepyr_ctrl.sv
	mv build/cosim/.so $@

# the real-number model's code sweep, with the parameter include akepyr_params.svh from MODEL_PARAMS
# (a folder); the model and lamp benches build their own copies with MODEL_DIR in their run folders
MODEL_DIR ?= build/model
MODEL_PARAMS ?= tests/cases/model_ideal
MODEL_SWEEP := $(MODEL_DIR)/model_sweep
MODEL_SOURCES := model/model_sweep.sv model/akepyr_model.sv $(RTL)
VERILATE_MODEL = verilator --binary --timing --timescale 1ns/1ps -Wno-ZERODLY -j 2 -I$(MODEL_PARAMS)

$(MODEL_SWEEP): $(MODEL_SOURCES) $(MODEL_PARAMS)/akepyr_params.svh
	mkdir -p $(MODEL_DIR)
	$(VERILATE_MODEL) --top-module model_sweep --Mdir $(MODEL_DIR) -o model_sweep $(MODEL_SOURCES)

model-sweep: $(MODEL_SWEEP)

# the lamp bench's model top, same parameters
LAMP_BENCH := $(MODEL_DIR)/lamp_bench
LAMP_SOURCES := model/lamp_bench.sv model/akepyr_model.sv $(RTL)

$(LAMP_BENCH): $(LAMP_SOURCES) $(MODEL_PARAMS)/akepyr_params.svh
	mkdir -p $(MODEL_DIR)
	$(VERILATE_MODEL) --top-module lamp_bench --Mdir $(MODEL_DIR) -o lamp_bench $(LAMP_SOURCES)

lamp-bench: $(LAMP_BENCH)

# ca_core drawn headless from its script; Magic writes the generated device cells beside it
$(LAYOUT): layout/ca_core.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ca_core.tcl > magic.log 2>&1
	test -s $@

layout: $(LAYOUT)

# the layout figure in doc/, rendered by KLayout's Python module without a display
layout-png: $(LAYOUT)
	$(KLAYOUT_PYTHON) layout/render.py $(LAYOUT) doc/ca_core_layout.png

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

cosim: $(COSIM)

test: setup cosim
	$(PYTHON) -m pytest -q tests

# the README's test command: unit tests, then every sign-off configuration whole
check: test layout
	@echo "Pending (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; \
	done

# the release bars on every configuration: nothing may be open
release: test layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config --release || exit 1; \
	done

# one mid-scale conversion in each range at typ, from power-up
demo: setup cosim layout
	signoff sim $(CONFIG) convert_mid --corner typ --samples 0

sim: cosim layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# One shortest bench per block at each corner crossing, outside CI, two runs at a time. A run
# that fails is kept with its exit status, so the report lists it instead of losing it.
CROSSING_CONFIG   := crossings/akepyr.toml
CROSSING_CORNERS  := ss_cold ff_hot_low_supply ss_bcs_passives ff_wcs_passives
CROSSING_BENCHES  := gain ota_open_loop bias ramp comp_trip rest

crossings: cosim layout
	rm -rf build/crossings && mkdir -p build/crossings
	git describe --always --dirty > build/crossings/revision
	for bench in $(CROSSING_BENCHES); do \
		for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; \
	done | xargs -P 2 -n 2 sh -c 'signoff sim $(CROSSING_CONFIG) $$0 --corner $$1 --samples 0 -j 1 \
		--out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; \
		echo "exit $$?" >> build/crossings/$$0.$$1.log'
	$(PYTHON) scripts/crossings_report.py build/crossings doc/crossings.md

# Current into the amplifier input at rest by source, on the schematic at the three corners
leak: cosim layout
	for corner in typ slow_cold fast_hot; do \
		signoff sim $(CROSSING_CONFIG) leak --corner $$corner --samples 0 --schematic \
			--out build/leak/$$corner; \
	done

# vbase ripple and noise with the detector returned to vssa and to vbase, at the three corners,
# two at a time
vbase: cosim layout
	rm -rf build/vbase && mkdir -p build/vbase
	for corner in typ slow_cold fast_hot; do echo $$corner; done | xargs -P 2 -n 1 sh -c \
		'signoff sim $(CROSSING_CONFIG) vbase_ripple --corner $$0 --samples 0 -j 1 \
		--out build/vbase/$$0 > build/vbase/$$0.log 2>&1; echo "exit $$?" >> build/vbase/$$0.log'
	grep -h -E "^vbase_ripple|^exit" build/vbase/*.log

# the conversion logic through the kit's OpenROAD flow, outside signoff
flow:
	rm -rf build/flow
	SIGNOFF_DIR=build/flow scripts/flow.sh

# The datasheet's plots: the model, noise and one whole-channel conversion at typ, outside CI
PLOT_RUNS := build/plots

plots: cosim layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	rm -rf $(PLOT_RUNS) && mkdir -p $(PLOT_RUNS)
	for bench in model noise waves; do \
		signoff sim plots/akepyr.toml $$bench --corner typ --samples 0 --out $(PLOT_RUNS)/$$bench \
			> $(PLOT_RUNS)/$$bench.log 2>&1 || exit 1; \
	done
	$(PYTHON) scripts/plots.py $(PLOT_RUNS) doc

clean:
	rm -rf build

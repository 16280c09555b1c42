# Akepyr build and test entry points

PYTHON ?= python3
CONFIG := signoff/akepyr.toml
COSIM  := build/cosim/akepyr_ctrl.so
RTL    := rtl/akepyr_ctrl.sv
BENCH  ?= convert_mid
CORNER ?= typ

.PHONY: all setup cosim test check demo sim clean

all: cosim

# vlnggen names its library after a .v source and finds none among .sv files, so it writes
# .so and we rename it
$(COSIM): cosim/akepyr_ctrl_cosim.sv $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wall --top-module akepyr_ctrl_cosim \
		../../cosim/akepyr_ctrl_cosim.sv ../../rtl/akepyr_ctrl.sv
	mv build/cosim/.so $@

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

cosim: $(COSIM)

test: setup cosim
	$(PYTHON) -m pytest -q tests

# the README's test command: unit tests, then every sign-off configuration whole
check: test
	@echo "Pending (signoff/pending):"
	@cat signoff/pending
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; \
	done

# one mid-scale conversion in each range at typ, from power-up
demo: setup cosim
	signoff sim $(CONFIG) convert_mid --corner typ --samples 0

sim: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

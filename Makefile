PYTHON ?= python3
CORNERS = tt ss ff ss_cold ff_hot tt_passives_high tt_passives_low
BLOCKS = $(patsubst benches/%_tt.sp,%,$(wildcard benches/*_tt.sp))

.PHONY: all kit loop model-seed swap test plots signoff clean $(addprefix bench-,$(BLOCKS))

all: kit

kit:
	$(PYTHON) -m chril.kit $(CORNERS)

loop: kit
	$(PYTHON) -m chril.bench loop

model-seed: kit
	mkdir -p build/model
	cd build/model && ngspice -b $(CURDIR)/model/loop_behavioural.sp

swap: kit
	mkdir -p build/swap
	cd build/swap && for deck in $(CURDIR)/model/swap/step*.sp; do ngspice -b $$deck > $$(basename $$deck .sp).log || exit 1; done

test: kit
	$(PYTHON) -m pytest -q tests

$(addprefix bench-,$(BLOCKS)): bench-%: kit
	mkdir -p build/benches/$*
	cd build/benches/$* && ngspice -b $(CURDIR)/benches/$*_tt.sp

plots: kit
	$(PYTHON) doc/plots.py

signoff: kit
	signoff run signoff/chril.toml

clean:
	rm -rf build

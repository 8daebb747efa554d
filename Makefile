PYTHON ?= python3
CORNERS = tt ss ff ss_cold ff_hot tt_passives_high tt_passives_low
BLOCKS = $(patsubst benches/%_tt.sp,%,$(wildcard benches/*_tt.sp))

.PHONY: all kit loop test plots signoff clean $(addprefix bench-,$(BLOCKS))

all: kit

kit:
	$(PYTHON) -m chril.kit $(CORNERS)

loop: kit
	$(PYTHON) -m chril.bench loop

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

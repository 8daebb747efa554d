PYTHON ?= python3
CORNERS = tt ss ff ss_cold ff_hot tt_passives_high tt_passives_low
BENCHES = ring ring_drawn tempends divider divide3 divide3_ring divide3_free pump window bias model relock loop ramp noise logic reset flow
CORNER ?= tt
COMPARE_CORNERS ?= ss ff tt

.PHONY: all kit rtl flow layout extract layout-cells divider-compare crossings divider-crossings divider-free-run tables filter power-blocks loop model-seed swap test plots signoff clean $(addprefix bench-,$(BENCHES))

all: kit rtl layout

kit:
	$(PYTHON) -m chril.kit $(CORNERS)

rtl:
	mkdir -p build/rtl
	verilator --lint-only -Wall rtl/chril_control.sv
	yosys -q -c rtl/synth.tcl -l build/rtl/synth.log

flow:
	flow/run.sh build/flow/run

layout:
	mkdir -p build/gds
	$(PYTHON) layout/chril_divide3.py build/gds/chril_divide3.gds
	$(PYTHON) layout/chril_ring.py build/gds/chril_ring.gds

# drawn cells are simulated from their extraction, outside signoff too
DRAWN = chril_divide3 chril_ring
DRAWN_SED = $(foreach cell,$(DRAWN),-e 's#\.\./\(\.\./\)*ip/$(cell)\.spice#$(CURDIR)/build/extracted/$(cell).spice#')

extract: layout
	signoff extract signoff/chril_divide3.toml chril_divide3
	signoff extract signoff/chril_ring.toml chril_ring

layout-cells:
	mkdir -p build/gds
	$(PYTHON) layout/chril_divide3_cells.py build/gds/chril_divide3_cells.gds

divider-compare: kit layout layout-cells
	signoff extract signoff/chril_divide3.toml chril_divide3
	signoff extract compare/chril_divide3_cells.toml chril_divide3_cells
	signoff extract signoff/chril_ring.toml chril_ring
	$(PYTHON) -m chril.compare3 --schematic-cells $(COMPARE_CORNERS)

crossings: kit layout
	$(PYTHON) crossings/run.py

# the divider's rows at the supply and temperature crossings of the sign-off corners, outside CI; signoff sim
# also runs each row's sign-off corners, and prints each row's verdict; both run even when the first
# misses a row, and the target fails when either does
divider-crossings: kit layout
	signoff sim crossings/chril_divider_lock_crossings.toml divider --samples 0 -j 3 --out build/divider_crossings/divider; \
	lock=$$?; \
	signoff sim crossings/chril_ring_drive_crossings.toml divide3_ring --samples 0 -j 2 --out build/divider_crossings/divide3_ring; \
	drive=$$?; \
	exit $$((lock | drive))

# the divide-by-3's free-running rate at the sign-off corners (divide3_free bench), outside CI
divider-free-run: kit layout
	signoff sim crossings/chril_free_run.toml divide3_free --samples 0 -j 3 --out build/divider_free_run

tables: kit layout
	$(PYTHON) -m chril.tables

filter: kit
	mkdir -p build/benches/filter
	sed -e 's#\.\./build/kit/tt#$(CURDIR)/build/kit/$(CORNER)#' -e 's#\.\./ip/#$(CURDIR)/ip/#' benches/filter.sp > build/benches/filter/filter_$(CORNER).sp
	cd build/benches/filter && ngspice -b filter_$(CORNER).sp

power-blocks: kit extract
	mkdir -p build/benches/power
	sed $(DRAWN_SED) -e 's#\.\./build/kit/tt#$(CURDIR)/build/kit/tt#' -e 's#\.\./ip/#$(CURDIR)/ip/#' benches/power_blocks.sp > build/benches/power/power_blocks.sp
	cd build/benches/power && ngspice -b power_blocks.sp | tee power_blocks.log | grep '^power\.'

loop: kit
	$(PYTHON) -m chril.bench loop

model-seed: kit
	mkdir -p build/model
	cd build/model && ngspice -b $(CURDIR)/model/loop_behavioural.sp

swap: kit extract
	mkdir -p build/swap
	cd build/swap && for deck in $(CURDIR)/model/swap/step*.sp; do sed $(DRAWN_SED) -e 's#\.\./\.\./#$(CURDIR)/#' $$deck > $$(basename $$deck); ngspice -b $$(basename $$deck) > $$(basename $$deck .sp).log || exit 1; done

test: kit
	$(PYTHON) -m pytest -q tests

$(addprefix bench-,$(BENCHES)): bench-%: kit extract
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m chril.bench $*

plots: kit layout
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/plot_layout.py

signoff: kit
	signoff run signoff/chril.toml

clean:
	rm -rf build

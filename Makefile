XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ota reset_switch comparator bias dac_unit dac_fine rstring input_switch
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELL_CONFIGS := $(filter-out signoff/junco.toml %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
PYTHON ?= python3

.PHONY: all netlists layouts rtl setup check test function triangle-phases mismatch30 crossings figures flow clean
all: netlists layouts rtl

netlists: $(CELLS:%=build/%.spice)

# xschem runs that start together can fail, so cells are netlisted one at a time
.NOTPARALLEL:
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

layouts: $(LAYOUTS:%=build/layout/%.gds)

# each script draws its cell in the working folder and writes CELL.gds there
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "no $@, see build/layout/$*.log"; exit 1; }

rtl: build/controller_cosim.vvp

build/controller_cosim.vvp: rtl/controller.sv rtl/clock_gate.sv rtl/controller_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

setup:
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

# The test command: every configuration signed off, the measurement's own tests, the open
# items. The drawn cells' configurations run beside the converter's at a low priority,
# so that they take the cores that its last runs and planted faults leave idle, and their
# output follows its own.
check: setup all
	@echo "check: the converter's configuration with the drawn cells' beside it, then pytest: about 22 minutes on 8 cores, 140 CPU-minutes"
	@status=0; mkdir -p build/check; \
	for config in $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { nice -n 10 signoff run $$config -j 3 > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status; } & \
	done; \
	signoff run signoff/junco.toml -j $(JOBS) || status=1; \
	wait; \
	for config in $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/check/$$name.log; \
	  [ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	PYTHONPATH=python $(PYTHON) -m pytest -q || status=1; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: setup
	PYTHONPATH=python $(PYTHON) -m pytest -q

# the whole converter at typical, with its codes and delta-t
function: all
	signoff sim signoff/junco.toml function --corner typ --out build/function -j 1
	PYTHONPATH=python $(PYTHON) -m junco_level.listing build/function

# the triangle started at eight phases across one timer tick, at typical
triangle-phases: all
	signoff sim signoff/junco.toml triangle --corner typ --out build/triangle-phases -j $(JOBS) \
	  --at phase=0,125n,250n,375n,500n,625n,750n,875n

# trim and droop with 30 mismatch samples at the two corners that stress them
mismatch30: all
	@echo "trim and droop, 30 samples at fast_hot and slow_cold: about 140 CPU-minutes, 20 minutes on 8 cores"
	signoff sim signoff/junco.toml trim droop --corner fast_hot,slow_cold --samples 30 -j $(JOBS) --out build/mismatch30

# each block's shortest bench where the specification's ranges cross
crossings: all
	@echo "block benches at the range crossings: about 10 CPU-minutes"
	signoff sim benches/crossings.toml ota_stb comparator cdac reset_leakage power -j $(JOBS) --out build/crossings

# The datasheet's curves in doc/figures, all at typ: loop delay over the clock phase, trim
# and droop with 8 mismatch samples, the model's spectrum, energy per sample and noise.
figures: all
	@echo "figures: loopdelay, trim and droop with 8 samples, model, activity and noise at typ,"
	@echo "then doc/figures/curves.py: about 35 CPU-minutes, 11 minutes on 8 cores"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/junco.toml loopdelay model --corner typ -j $(JOBS) --out build/figures/loopdelay
	signoff sim signoff/junco.toml trim droop --corner typ --samples 8 -j $(JOBS) --out build/figures/mismatch
	signoff sim benches/figures.toml activity noise --corner typ -j $(JOBS) --out build/figures/side
	PYTHONPATH=python $(PYTHON) doc/figures/curves.py build/figures/loopdelay build/figures/mismatch build/figures/side \
	  --model-frequency 100

# the controller through the stock OpenROAD flow, timed at slow and fast, into build/flow
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build

#------------------------------------------------------------------------------
# Makefile : builds and checks of the ring-diffuse project
#------------------------------------------------------------------------------
ROOT      := $(abspath .)
BUILD     := $(ROOT)/build
RTL_BUILD := $(BUILD)/rtl
RTL_SRC   := $(ROOT)/rtl/rd_control_ng.v $(ROOT)/rtl/rd_control.sv
CONFIG    := signoff/ring_diffuse.toml
CELL_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
PYTHON    ?= python3

.PHONY: all rtl layout snapshot plots test pytest signoff demo temperature-loop lock clean

all: rtl layout

#------------------------------------------------------------------------------
# control logic for d_cosim
#------------------------------------------------------------------------------
rtl: $(RTL_BUILD)/rd_control_ng.so

# vlnggen works in the current folder and refuses to start beside a stale
# inputs.h, and ngspice exits 0 even when the build fails, so the library is
# built in a fresh folder and its presence is checked.
$(RTL_BUILD)/rd_control_ng.so: $(RTL_SRC)
	rm -rf $(RTL_BUILD)
	mkdir -p $(RTL_BUILD)
	cd $(RTL_BUILD) && ngspice -b vlnggen $(RTL_SRC) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	rm -f $(RTL_BUILD)/inputs.h
	test -f $@ || (cat $(RTL_BUILD)/vlnggen.log; false)

#------------------------------------------------------------------------------
# drawn cells
#------------------------------------------------------------------------------
DRAWN := $(basename $(notdir $(filter-out layout/devices.py layout/snapshot.py,$(wildcard layout/*.py))))

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/devices.py
	$(PYTHON) layout/$*.py $@

# The pictures are committed, so they are remade only when asked for.
snapshot: layout
	for cell in $(DRAWN); do \
	    klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png -r layout/snapshot.py || exit 1; \
	done

# datasheet plots from a whole run's build folder, also committed
plots:
	@test -n "$(RUN)" -a -n "$(NAME)" || { echo 'usage: make plots RUN=<build folder> NAME="<run name>"'; exit 1; }
	$(PYTHON) doc/plots.py --run "$(NAME)" $(RUN)

#------------------------------------------------------------------------------
# checks
#------------------------------------------------------------------------------
test: layout pytest signoff

pytest: rtl
	$(PYTHON) -m pytest -q tests

# The readout's long decks set the run's time, so its configuration starts
# at once on every core, and the drawn cells' configurations run beside it on
# one core each, their output printed when they end. Every configuration runs
# even when another fails, and the make fails if any of them did.
signoff: rtl layout
	@mkdir -p $(BUILD)
	@status=0; pids=""; \
	for config in $(CELL_CONFIGS); do \
	    signoff run $$config -j 1 > $(BUILD)/$$(basename $$config .toml).signoff.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	echo "signoff run $(CONFIG)"; \
	signoff run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CELL_CONFIGS); do \
	    echo "signoff run $$config"; \
	    cat $(BUILD)/$$(basename $$config .toml).signoff.log; \
	done; \
	echo "signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

#------------------------------------------------------------------------------
# conversion at 22.5 deg, typical corner
#------------------------------------------------------------------------------
PHASE ?= 22.5

demo: rtl layout
	$(PYTHON) -m ring_diffuse.demo --phase $(PHASE)

#------------------------------------------------------------------------------
# whole loop at -40, 27 and 125 C, tt and 1.8 V, never in CI
#------------------------------------------------------------------------------
temperature-loop: rtl layout
	signoff sim benches/temperature_loop.toml temperature_loop --corner loop_cold,loop_room,loop_hot --out $(BUILD)/temperature_loop -j 3
	$(PYTHON) -m ring_diffuse.temperature_loop $(BUILD)/temperature_loop

#------------------------------------------------------------------------------
# locked limits, copied from the shared lock
#------------------------------------------------------------------------------
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)

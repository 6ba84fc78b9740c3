#------------------------------------------------------------------------------
# Makefile : builds and checks of the ring-diffuse project
#------------------------------------------------------------------------------
ROOT      := $(abspath .)
BUILD     := $(ROOT)/build
RTL_BUILD := $(BUILD)/rtl
RTL_SRC   := $(ROOT)/rtl/rd_control_ng.v $(ROOT)/rtl/rd_control.sv
CONFIG    := signoff/ring_diffuse.toml
PYTHON    ?= python3

.PHONY: all rtl test pytest signoff demo lock clean

all: rtl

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
# checks
#------------------------------------------------------------------------------
test: pytest signoff

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

#------------------------------------------------------------------------------
# conversion at 22.5 deg, typical corner
#------------------------------------------------------------------------------
demo: rtl
	signoff sim $(CONFIG) loop --corner typical --at etf_phase=22.5

#------------------------------------------------------------------------------
# locked limits, copied from the shared lock
#------------------------------------------------------------------------------
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)

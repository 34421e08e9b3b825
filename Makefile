# ------------------------------------------------------------------------------------------------
# Makefile: blueprint-cells jobs, from install to sign-off
# ------------------------------------------------------------------------------------------------
PYTHON    ?= python3
SIGNOFF   ?= signoff
BLOCKS    := bias integrator_ota cap_bank integrator comparator sampler references input_buffer channel
INSTALLED := build/.installed

.PHONY: layout cosim signoff signoff-pre mc500 corners test rtl-test check-rings picture study

# Python packages of pyproject.toml
# Installed again only when pyproject.toml changes. layout and check-rings do not depend on it,
# because the sign-off's faults run them in a patched copy, and an editable install made there
# would point the machine's package at that copy.
$(INSTALLED): pyproject.toml
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install -q --disable-pip-version-check -e .
	@mkdir -p $(dir $@)
	@touch $@

# Every block's layout, then the channel's, into build/gds/
layout:
	$(PYTHON) -m blueprint_cells.build $(BLOCKS)

# Sequencer top for the start bench's co-simulation, into build/rtl/
cosim: build/rtl/channel_control.vvp

build/rtl/channel_control.vvp: rtl/cosim/channel_control.v rtl/sequencer.v
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# Main job, the layouts and then the post-extraction sign-off
signoff: $(INSTALLED) layout cosim
	$(SIGNOFF) run signoff/channel.toml

# Pre-extraction sign-off, every row judged on the schematics
signoff-pre: $(INSTALLED) cosim
	$(SIGNOFF) run signoff/channel_pre.toml

# Offline Monte Carlo, 500 samples, after extraction and then on the schematics
mc500: $(INSTALLED) layout cosim
	$(SIGNOFF) run signoff/channel_mc.toml
	$(SIGNOFF) run signoff/channel_mc.toml -D variant=pre -D layout=

# Offline conversions at every corner, after extraction and then on the schematics
corners: $(INSTALLED) layout cosim
	$(SIGNOFF) run signoff/channel_corners.toml
	$(SIGNOFF) run signoff/channel_corners.toml -D variant=pre -D layout=

# Each protected group in the single hole of a closed ring of its type
check-rings: layout
	$(PYTHON) -m blueprint_cells.rings build/gds

# The channel's floorplan for the datasheet, from its GDS
picture: layout
	$(PYTHON) -m blueprint_cells.picture build/gds/channel.gds doc/channel_floorplan.png

# A study deck at tt on the schematics: make study DECK=benches/studies/NAME.sp
# The deck runs in build/study/ with the kit's models and every cell's schematic before it.
study:
	@test -n "$(DECK)" || { echo "study: give DECK=benches/studies/NAME.sp"; exit 1; }
	@mkdir -p build/study
	{ head -1 $(DECK); echo ".lib $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	  cat cells/*.spice; echo ".param vdd=3.3"; tail -n +2 $(DECK); } > build/study/deck.sp
	cp benches/conditions.sp build/
	cd build/study && ngspice -b deck.sp

# Tests, the Python ones and then the RTL's
test: $(INSTALLED)
	$(PYTHON) -m pytest -q
	$(MAKE) rtl-test

# Sequencer and counter testbenches under Icarus, into build/rtl/
rtl-test:
	bash rtl/tests/run

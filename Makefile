# blueprint-cells jobs (architecture, section 7): layouts, sign-off, tests.
PYTHON ?= python3
SIGNOFF ?= signoff
BLOCKS := bias integrator_ota cap_bank integrator comparator sampler

.PHONY: layout signoff signoff-pre test check-rings

# Every block's layout from the library, into build/gds/.
layout:
	$(PYTHON) -m blueprint_cells.build $(BLOCKS)

# The main job: layouts, then the post-extraction sign-off.
signoff: layout
	$(SIGNOFF) run signoff/channel.toml

# The pre-extraction run: every row judged on the schematics.
signoff-pre:
	$(SIGNOFF) run signoff/channel_pre.toml

# Each protected group (the integrator's input pair) in the single hole of a closed ring of its type.
check-rings: layout
	$(PYTHON) -m blueprint_cells.rings build/gds

test:
	$(PYTHON) -m pytest -q

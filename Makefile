PYTHON ?= .venv/bin/python
CONFIG := signoff/gialt.toml

.PHONY: check channel rtl test lane model dcc logic lane-step crossed wire-scale driver driver-rl dcc-mismatch swing-mismatch signoff pending lock

check: channel rtl test
	status=0; signoff run $(CONFIG) || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

channel:
	$(PYTHON) channel/generate.py
	$(PYTHON) channel/preset.py
	git diff --exit-code -- channel/ rtl/presets_pkg.sv || { echo "channel netlists or presets differ from their generator" >&2; exit 1; }

rtl:
	cd rtl && yosys -q -s synth.ys

test:
	$(PYTHON) -m pytest -q tests

lane:
	signoff sim $(CONFIG) lane --corner tt

model:
	signoff sim $(CONFIG) model --corner tt

dcc:
	signoff sim $(CONFIG) dcc --corner tt

logic:
	signoff sim $(CONFIG) logic

driver:
	signoff sim $(CONFIG) driver --corner tt

driver-rl:
	signoff sim $(CONFIG) driver_rl --corner tt

dcc-mismatch:
	signoff sim $(CONFIG) dcc_mismatch --corner tt

swing-mismatch:
	signoff sim $(CONFIG) swing_mismatch --corner ss

# outside CI: the hand-coded lane at tt at a 2 ps and a 1 ps step limit, two runs side by side
lane-step:
	signoff sim $(CONFIG) lane_coarse lane_fine --corner tt -j 2

# outside CI: each block's shortest bench at the crossed corners
crossed:
	$(PYTHON) -m gialt.crossed

# outside CI: the lane at each corner and the dcc bench at wire_scale 1 and 2, and doc/wire_scale.rst
wire-scale:
	$(PYTHON) -m gialt.wire_scale

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

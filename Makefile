PYTHON ?= .venv/bin/python
CONFIG := signoff/gialt.toml

.PHONY: check channel channel-write rtl test lane model dcc logic flow lane-step crossed wire-scale driver driver-rl dcc-mismatch swing-mismatch ibis ami datasheet signoff pending lock

check: channel rtl test
	status=0; signoff run $(CONFIG) || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# the committed views are held to a fresh run of their generators; `make channel-write` rewrites them
channel:
	git ls-files --error-unmatch channel/channel_1m.sp channel/channel_18db.sp channel/channel_1m.s4p \
		channel/preset_1m.txt rtl/presets_pkg.sv >/dev/null
	$(PYTHON) channel/generate.py --check
	$(PYTHON) channel/preset.py --check

channel-write:
	$(PYTHON) channel/generate.py
	$(PYTHON) channel/preset.py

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

flow:
	signoff sim $(CONFIG) flow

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

# outside CI: bench ibis at tt, ss and ff, and ibis/gialt.ibs
ibis:
	$(PYTHON) -m gialt.ibis

# the AMI transmitter beside its IBIS file, for a board team's simulator
ami:
	g++ -O2 -shared -fPIC -std=c++17 -o ibis/gialt_tx.so ibis/gialt_tx.cpp

SPEC ?= build/signoff/gialt/spec

# after a whole signoff run: the datasheet's rows and plots from its run folder, with the run named in RUN
datasheet:
	@test -n "$(RUN)" || { echo "name the run that made $(SPEC): make datasheet RUN=\"...\"" >&2; exit 1; }
	$(PYTHON) -m gialt.datasheet --values $(SPEC)/values.csv --run "$(RUN)"
	for corner in tt ss ff; do \
	  $(PYTHON) -m gialt.eye_plot $(SPEC)/lane/$$corner/lane "lane at $$corner, trained codes, CI run" doc/img/eye_$$corner.png || exit 1; \
	done
	$(PYTHON) -m gialt.datasheet_plots contour $(SPEC)/lane/tt/model/pulses_1m "statistical eye at tt, 1 m channel, 0.5 ps rms jitter, 1 mV rms noise" doc/img/contour_tt.png
	$(PYTHON) -m gialt.datasheet_plots training $(SPEC)/lane/tt/train_1m/result.json "training at tt on the model, CI run" doc/img/training_tt.png

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

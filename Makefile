PYTHON ?= .venv/bin/python
CONFIG := signoff/gialt.toml

.PHONY: check channel test lane signoff pending lock

check: channel test
	status=0; signoff run $(CONFIG) || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

channel:
	$(PYTHON) channel/generate.py
	git diff --exit-code -- channel/ || { echo "channel netlists differ from their generator" >&2; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

lane:
	signoff sim $(CONFIG) lane --corner tt

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

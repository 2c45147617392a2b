PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all ring loop deadzone behavioural test unit signoff

all: ring loop

ring:
	$(SIGNOFF) sim signoff/drisa.toml ring --corner $(CORNER)

loop:
	$(SIGNOFF) sim signoff/drisa.toml loop --corner $(CORNER)

deadzone:
	$(SIGNOFF) sim signoff/drisa.toml deadzone --corner $(CORNER)

behavioural:
	$(PYTHON) -m drisa.loopbench --behavioural --corner $(CORNER)

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# the pending list is printed first, so every open item shows in the log
signoff:
	@echo "signoff/pending:"; grep -v '^\s*$$' signoff/pending | sed 's/^/  /'
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

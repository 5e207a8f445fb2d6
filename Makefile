# Filkor: simulations and tests
PYTHON ?= python3
CONFIG := signoff/filkor.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test signoff findings

# whole circuit at the typical corner
run:
	signoff sim $(CONFIG) function --corner tt
	signoff sim $(CONFIG) regulation --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/doubler.toml
CORNER ?= tt

.PHONY: sim test check signoff bench filter-error clean

sim:
	$(SIGNOFF) sim $(CONFIG) doubler --corner $(CORNER) --samples 0

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

check: test signoff

filter-error:
	$(SIGNOFF) sim $(CONFIG) filter_error --corner $(CORNER)

clean:
	rm -rf build spec .pytest_cache

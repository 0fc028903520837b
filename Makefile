PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/doubler.toml
CORNER ?= tt

.PHONY: sim test check signoff bench crossings clean

sim:
	$(SIGNOFF) sim $(CONFIG) doubler --corner $(CORNER)

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

check: test signoff

clean:
	rm -rf build spec .pytest_cache

PYTHON ?= python3
CONFIG = signoff/lodq.toml
CORNER ?= typical

.PHONY: test lane bench signoff plots

test:
	$(PYTHON) -m pytest -q tests

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

# one bench at one corner: make bench BENCH=zq CORNER=slow
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) -m lodq.plots

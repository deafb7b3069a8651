PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: all test signoff sim plots corners clean

all: test

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

sim:
	signoff sim signoff/rudil.toml $(BENCH) --corner $(CORNER)

plots:
	signoff sim signoff/rudil.toml vco --corner typical
	$(PYTHON) doc/plots/plot_tuning.py build/signoff/rudil.sim.vco/spec/vco/typical/tuning.csv doc/plots/tuning.png
	signoff sim signoff/rudil.toml loop --corner typical
	$(PYTHON) doc/plots/plot_lock.py build/signoff/rudil.sim.loop/spec/loop/typical/phase_error.csv doc/plots/lock.png

corners:
	signoff sim signoff/rudil.toml vco ilfd loop --corner typical,slow,fast

clean:
	rm -rf build

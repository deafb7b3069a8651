PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
CORNERS ?= typical,slow,fast
JOBS ?= 1

.PHONY: all requirements test gds well-tie extracted layout-plots wire-estimates signoff sim plots corners loop-full ilfd-check ilfd-check-slow ilfd-check-cold ilfd-budget ilfd-step tank-loads model-params flow clean

all: test

requirements:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt

test: requirements
	$(PYTHON) -m pytest -q tests

# layouts, built from their scripts and never committed
gds: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(PYTHON_EXE) $< $@

# Magic's netlists of the drawn cells, with each set of parallel fingers as one
# device, which the configurations simulate (extracted = ...)
EXTRACTED := build/extracted/ilfd_core.merged.spice build/extracted/ilfd_bank.merged.spice

extracted: $(EXTRACTED)

build/extracted/%.merged.spice: build/gds/%.gds layout/netlist/merge_fingers.py
	signoff extract layout/netlist/magic.toml $*
	$(PYTHON) layout/netlist/merge_fingers.py build/extracted/$*.spice $@

# ring of the bank's isolated p-well on vdd, which LVS does not see
well-tie: build/gds/ilfd_bank.gds
	$(PYTHON) layout/checks/well_tie.py build/gds/ilfd_bank.gds vdd

# the VCO's wire estimates from the drawn divider, printed as capacitor lines
wire-estimates: gds
	signoff extract layout/netlist/magic.toml ilfd_core ilfd_bank
	$(PYTHON) bench/wire_estimate.py bank build/extracted/ilfd_bank.spice
	$(PYTHON) bench/wire_estimate.py core build/extracted/ilfd_core.spice

# pictures of the drawn cells for the block pages
layout-plots: gds
	@for gds in $(LAYOUTS); do $(PYTHON_EXE) doc/plots/plot_layout.py $$gds doc/plots/$$(basename $$gds .gds).png || exit 1; done

signoff: requirements gds extracted well-tie
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

sim:
	signoff sim signoff/rudil.toml $(BENCH) --corner $(CORNER) -j $(JOBS)

# full transistor loop, outside CI
loop-full:
	signoff sim bench/loop_full.toml loop_full --corner $(CORNERS) -j $(JOBS) --out build/signoff/loop_full

# divider hold rule against 1 us watches at slow and at slow and -40 C, outside CI
ilfd-check: ilfd-check-slow ilfd-check-cold

ilfd-check-slow:
	ILFD_MODE=check signoff sim signoff/rudil.toml ilfd --corner slow --at temp=105 --at vdd=1.14 --out build/signoff/ilfd_check_slow

ilfd-check-cold:
	ILFD_MODE=check signoff sim signoff/rudil.toml ilfd --corner slow --at temp=-40 --at vdd=1.14 --out build/signoff/ilfd_check_cold

# detuning held toward each edge at codes 0, 8 and 15 and the three voltages,
# at the three corners and the two crossings, outside CI
BUDGET_SETTINGS := typical:27:1.2 slow:105:1.14 fast:-40:1.26 slow:-40:1.14 fast:105:1.14

ilfd-budget:
	@for setting in $(BUDGET_SETTINGS); do \
		set -- $$(echo $$setting | tr ':' ' '); \
		at=$${2:+--at temp=$$2 --at vdd=$$3}; \
		ILFD_MODE=budget ILFD_CODES="0 8 15" signoff sim bench/studies.toml ilfd_probe --corner $$1 $$at \
			--out build/signoff/ilfd_budget/$$(echo $$setting | tr ':.' '__') > build/ilfd_budget_$$(echo $$setting | tr ':.' '__').log 2>&1 & \
	done; wait; tail -n 3 build/ilfd_budget_*.log

# a 50 mV supply step down and up at the slow corner's least-margin point, outside CI
STEP_POINT ?= 0:0.85

ilfd-step:
	ILFD_MODE=step ILFD_STEP=$(STEP_POINT):-50 ILFD_CODES=$(firstword $(subst :, ,$(STEP_POINT))) \
		signoff sim bench/studies.toml ilfd_probe --corner slow --at temp=105 --at vdd=1.14 --out build/signoff/ilfd_step_down
	ILFD_MODE=step ILFD_STEP=$(STEP_POINT):50 ILFD_CODES=$(firstword $(subst :, ,$(STEP_POINT))) \
		signoff sim bench/studies.toml ilfd_probe --corner slow --at temp=105 --at vdd=1.14 --out build/signoff/ilfd_step_up

# bias-dependent loads of both tanks and the injection pair's current at the five settings, outside CI
tank-loads:
	@for setting in $(BUDGET_SETTINGS); do \
		set -- $$(echo $$setting | tr ':' ' '); \
		at=$${2:+--at temp=$$2 --at vdd=$$3}; \
		signoff sim bench/studies.toml tank_loads injection_bias --corner $$1 $$at --out build/signoff/tank_loads || exit 1; \
	done

# loop model parameters at typical for the logic bench
model-params:
	signoff sim signoff/rudil.toml model --corner typical -j 1 --out build/signoff/model_params
	$(PYTHON) model/params.py build/signoff/model_params/spec/model/typical/parameters.json model/typical.json

# the kit's stock OpenROAD flow on the logic, working files in /tmp/flow-work
flow:
	$(PYTHON) flow/run.py --work /tmp/flow-work

plots:
	signoff sim signoff/rudil.toml vco --corner $(CORNERS) -j $(JOBS) --out build/signoff/plots_vco
	$(PYTHON) doc/plots/plot_tuning.py build/signoff/plots_vco/spec/vco doc/plots/tuning.png
	signoff sim signoff/rudil.toml model --corner typical -j 1 --out build/signoff/plots_model
	$(PYTHON) doc/plots/plot_noise.py build/signoff/plots_model/spec/model/typical/noise/phase_noise.csv "typical, schematic (estimate)" doc/plots/noise.png
	$(PYTHON) doc/plots/plot_lock.py build/signoff/loop_full/spec/loop_full/typical/phase_error.csv doc/plots/lock.png

# tables of doc/datasheet.rst from the reports that signoff run left in build/signoff,
# for example make datasheet RUN="CI run of 1a2b3c4"
.PHONY: datasheet
datasheet:
	$(PYTHON) doc/datasheet.py table --run "$(RUN)" signoff/rudil.toml $(filter-out signoff/rudil.toml,$(CONFIGS))

corners:
	signoff sim signoff/rudil.toml vco ilfd pump model loop --corner $(CORNERS) -j $(JOBS)

clean:
	rm -rf build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/chivel.toml
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: setup osdi loop vco model swap test pytest signoff clean

setup: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# Verilog-A models of the oscillator and divider, loaded into every deck by signoff/chivel.toml
OSDI := $(patsubst models/%.va,build/osdi/%.osdi,$(wildcard models/*.va))

osdi: $(OSDI)

build/osdi/%.osdi: models/%.va
	@mkdir -p $(@D)
	openvaf --target_cpu generic $< -o $@

# Closed loop at typical, then the lock-transient plot
# A missed row still gets its plot, and then fails the target.
LOOP_CYCLES := build/signoff/chivel.sim.loop/spec/loop/typical/loop_cycles.csv

loop: setup osdi
	status=0; signoff sim $(CONFIG) loop --corner typical || status=$$?; \
	if [ -f $(LOOP_CYCLES) ]; then \
		$(PY) model/plots.py lock doc/plots/lock_typical.png $(LOOP_CYCLES) \
			--label "Closed loop on transistors, typical (make loop)" || status=1; \
	fi; \
	exit $$status

# Tuning curves of every band at the three corners
vco: setup osdi
	signoff sim $(CONFIG) vco
	$(PY) model/plots.py tuning doc/plots/tuning_curves.png \
		$(foreach corner,typical slow fast,$(corner)=build/signoff/chivel.sim.vco/spec/vco/$(corner)/tuning.csv)

# Model bench at the slow corner with jitter, then the phase-noise plot
model: setup osdi
	signoff sim $(CONFIG) model --corner slow --at fref_mhz=200
	$(PY) model/plots.py noise doc/plots/phase_noise_slow.png \
		build/signoff/chivel.sim.model/spec/model/slow*/phase_noise.csv \
		--label "Phase noise by source, slow corner, 200 MHz reference (make model)"

# The loop with the named blocks as bench models, e.g. make swap BEHAVIOURAL=vco,cml_div2
swap: setup osdi
	CHIVEL_BEHAVIOURAL=$(BEHAVIOURAL) signoff sim $(CONFIG) loop --corner typical

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup osdi
	signoff run $(CONFIG)

test: osdi pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

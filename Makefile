PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/chivel.toml
DIVIDER_CONFIG := signoff/div2.toml
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: setup osdi layout extracted layout-plot area replica-probe loop loop-rate vco model swap power plots trade crossings bandwidth-corners test pytest signoff clean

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

# Drawn blocks, from their klayout.db scripts with the kit's PCells
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/cml_div2.gds

build/layout/%.gds: layout/%.py
	@mkdir -p $(@D)
	klayout -zz -r $< -rd output=$@

# Magic's extraction, by signoff, with each device's fingers joined again
extracted: build/extracted/cml_div2.merged.spice

build/extracted/%.merged.spice: build/layout/%.gds layout/merge_fingers.py | setup
	signoff extract $(DIVIDER_CONFIG) -D merged= --out build/signoff/div2.extract $*
	$(PY) layout/merge_fingers.py build/extracted/$*.spice $@

# Area estimate of every block from its devices' PCells; the drawn divider counts at its measured area
area:
	@test -n "$(DRAWN_AREA)" || { echo "make area DRAWN_AREA=<the drawn divider's area_um2 from a signoff run>"; exit 1; }
	klayout -zz -r layout/area.py -rd args="--drawn-area $(DRAWN_AREA)"

# Charge pump copy with a zero-volt source at the replica amplifier's input, for benches/pump_replica_tb.sp
replica-probe: build/pump_replica/charge_pump.sp

build/pump_replica/charge_pump.sp: cells/charge_pump.sp
	@mkdir -p $(@D)
	sed 's/^xamprep vdd vss replica /vrepsense replica_sense replica 0\nxamprep vdd vss replica_sense /' $< > $@
	@grep -q '^vrepsense replica_sense replica 0$$' $@ || { echo "replica amplifier not found in $<"; rm -f $@; exit 1; }

# Picture of the drawn divider, rendered by KLayout's Python module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/cml_div2.gds doc/plots/cml_div2_layout.png

# Closed loop at typical, then the lock-transient plot
# A missed row still gets its plot, and then fails the target.
LOOP_CYCLES := build/signoff/chivel.sim.loop/spec/loop/typical/loop_cycles.csv

loop: setup osdi extracted
	status=0; signoff sim $(CONFIG) loop --corner typical || status=$$?; \
	if [ -f $(LOOP_CYCLES) ]; then \
		$(PY) model/plots.py lock doc/plots/lock_typical.png $(LOOP_CYCLES) \
			--label "Closed loop on transistors, typical (make loop)" || status=1; \
	fi; \
	exit $$status

# The closed loop at typical with the 193.75 MHz reference and rate set, outside CI for its CPU time
loop-rate: setup osdi extracted
	signoff sim $(CONFIG) loop --corner typical --at fref_mhz=193.75

# Tuning curves of every band at the three corners
vco: setup osdi extracted
	signoff sim $(CONFIG) vco
	$(PY) model/plots.py tuning doc/plots/tuning_curves.png \
		$(foreach corner,typical slow fast,$(corner)=build/signoff/chivel.sim.vco/spec/vco/$(corner)/tuning.csv)

# Model bench at the slow corner with jitter, then the phase-noise plot
model: setup osdi extracted
	signoff sim $(CONFIG) model --corner slow --at fref_mhz=200
	$(PY) model/plots.py noise doc/plots/phase_noise_slow.png \
		build/signoff/chivel.sim.model/spec/model/slow*/phase_noise.csv \
		--label "Phase noise by source, slow corner, 200 MHz reference (make model)"

# The loop with the named blocks as bench models, e.g. make swap BEHAVIOURAL=vco,cml_div2
swap: setup osdi extracted
	CHIVEL_BEHAVIOURAL=$(BEHAVIOURAL) signoff sim $(CONFIG) loop --corner typical

# Power of every block in lock at typical, and the logic's from the flow's report, outside CI
FLOW_REPORT ?= build/flow/reports/ihp-sg13g2/chivel_logic/base/6_finish.rpt

power: setup osdi extracted $(FLOW_REPORT)
	CHIVEL_FLOW_REPORT=$(abspath $(FLOW_REPORT)) signoff sim benches/power.toml power --corner typical

build/flow/reports/ihp-sg13g2/chivel_logic/base/6_finish.rpt:
	flow/run.sh

# The README's plots, redrawn from the tables of one whole signoff run, e.g.
# make plots RUN=/tmp/ci/chivel/build/signoff/chivel NAME="CI run on 1234abc"
RUN ?= build/signoff/chivel

plots: setup
	@test -n "$(NAME)" || { echo "make plots needs NAME, the run that made RUN"; exit 1; }
	$(PY) model/plots.py lock doc/plots/lock_typical.png $(RUN)/spec/loop/typical/loop_cycles.csv \
		--label "Closed loop on transistors, typical ($(NAME))"
	$(PY) model/plots.py tuning doc/plots/tuning_curves.png \
		$(foreach corner,typical slow fast,$(corner)=$(RUN)/spec/vco/$(corner)/tuning.csv) \
		--label "Tuning curves, schematic oscillator ($(NAME))"
	$(PY) model/plots.py noise doc/plots/phase_noise_slow.png $(RUN)/spec/model/slow_fref_mhz_200/phase_noise.csv \
		--label "Phase noise by source, slow, 200 MHz reference, model from fitted blocks ($(NAME))"

# Jitter against power from the model bench's slow run, a model estimate
TRADE_RUN ?= build/signoff/chivel.sim.model/spec/model/slow_fref_mhz_200.0

trade: setup
	$(PY) model/trade.py $(TRADE_RUN) --plot doc/plots/jitter_power.png $(if $(NAME),--name "$(NAME)")

# Each block's shortest bench once at each of the four crossings, outside CI, into doc/crossings.md
# A missed or failed figure still gets its table, and then fails the target.
JOBS ?= 4

crossings: setup osdi extracted
	$(PY) benches/crossings.py --jobs $(JOBS) --command "make crossings JOBS=$(JOBS)"

# The model bench at every corner, supply, temperature and reference, outside CI, into doc/bandwidth_corners.md
# A missed point still gets its table, and then fails the target.
bandwidth-corners: setup osdi extracted
	$(PY) benches/bandwidth_corners.py --jobs $(JOBS) --command "make bandwidth-corners JOBS=$(JOBS)"

pytest: setup
	$(PY) -m pytest -q tests

# Both configurations run even when the first fails, and either failure fails the target.
signoff: setup osdi extracted
	status=0; \
	signoff run $(DIVIDER_CONFIG) || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	exit $$status

test: osdi extracted pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

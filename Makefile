# ikadem receiver slice: benches, tests and sign-off.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= typical
INSTALLED := $(VENV)/.installed
GDS := build/layout/sampler_array.gds
CHANNEL := benches/flex_channel.sp
FLOW_GDS := build/flow/results/ihp-sg13g2/rx_logic/base/6_final.gds

# Every bench that lists sampler_array reads its drawn layout, and the lane and model read the trace.
SIM_INPUTS := $(INSTALLED) $(GDS) $(CHANNEL)

.PHONY: all setup build test pytest signoff lane channel model blocks plots clean
.PHONY: rtl logic_reset sigma_delta layout layout_plot

all: build

# SETUP
setup: $(INSTALLED)

$(INSTALLED): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# IBIS
# Each signoff sim empties the bench's run folder, so every corner's sweeps are copied out before the next.
IBIS := build/ibis/ikadem.ibs
IBIS_RUNS := build/signoff/ikadem.sim.ibis/spec/ibis
IBIS_INPUTS := benches/ibis.py ibis/make_ibis.py model/budget.py spice/pad_esd.sp spice/term.sp spice/sampler_array.sp

.PHONY: ibis

ibis: $(IBIS)

$(IBIS): $(INSTALLED) $(GDS) $(IBIS_INPUTS)
	@set -e; mkdir -p $(@D); for corner in typical slow fast; do \
	  signoff sim signoff/ikadem.toml ibis --corner $$corner; \
	  cp $(IBIS_RUNS)/$$corner/sweep_$$corner.txt $(IBIS_RUNS)/$$corner/ccomp_$$corner.txt $(@D)/; \
	done
	$(PYTHON) ibis/make_ibis.py $(@D)

# AMI
# A fault's build runs make ami after patching a source, so the library follows the sources' timestamps.
AMI_LIB := build/ibis/ikadem_rx.so
AMI_SOURCES := $(wildcard ami/*.cpp)
AMI_HEADERS := $(wildcard ami/*.hpp)
AMI_PARAMETERS := ibis/ikadem_rx.ami
AMI_FLAGS := -O2 -std=c++17 -fPIC -shared -Wall -Wextra

.PHONY: ami ami_jtol

ami: $(AMI_LIB)

$(AMI_LIB): $(AMI_SOURCES) $(AMI_HEADERS) $(AMI_PARAMETERS)
	mkdir -p $(@D)
	g++ $(AMI_FLAGS) -o $@ $(AMI_SOURCES)
	cp $(AMI_PARAMETERS) $(@D)/

# Pull-in from 64 starting phases and sinusoidal jitter tolerance from 100 kHz to 100 MHz, outside CI.
ami_jtol: $(AMI_LIB) $(IBIS)
	$(PYTHON) benches/ami.py --tolerance

# BUILD
build: $(INSTALLED) $(CHANNEL) $(GDS) rtl $(IBIS) $(AMI_LIB)
	$(PYTHON) benches/make_channel.py --check

# The venv is order-only, so installing packages never rewrites the committed netlist.
$(CHANNEL): ikadem/channel.py benches/make_channel.py | $(INSTALLED)
	$(PYTHON) benches/make_channel.py

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Magic exits 0 when its script stops on an error, so the build is judged by the GDS it leaves.
define draw_layout
rm -f $(GDS)
magic -dnull -noconsole -rcfile $(MAGICRC) layout/sampler_array.tcl < /dev/null
test -s $(GDS)
endef

# layout always draws again, because a fault's build runs it after patching the script. The benches ask
# for the file, which is drawn only when it is missing or older than the script.
layout:
	$(draw_layout)

$(GDS): layout/sampler_array.tcl
	$(draw_layout)

layout_plot: $(GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(GDS) doc/plots/sampler_array.png

# TESTS
test: pytest signoff

pytest: $(INSTALLED) $(AMI_LIB)
	$(PYTHON) -m pytest -q tests

# The ami bench and the rebuilt check read the IBIS file, so a fresh clone's make test draws it first.
signoff: $(SIM_INPUTS) $(IBIS) $(AMI_LIB)
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

# BENCHES
lane: $(SIM_INPUTS)
	signoff sim signoff/ikadem.toml lane --corner $(CORNER)

channel: $(INSTALLED) $(CHANNEL)
	signoff sim signoff/ikadem.toml channel --corner $(CORNER)

blocks: $(GDS)
	@set -e; for bench in champ strongarm gatepulse clkbuf retimer ring ring_dac edpd cp bias sampler_ac input_rl frontend_tran; do \
	  signoff sim signoff/ikadem.toml $$bench --corner $(CORNER); done

# CROSSED CORNERS
CROSSED_BENCHES := champ strongarm gatepulse clkbuf cp bias sampler_ac input_rl frontend_tran ring ring_three retimer edpd
CROSSED_CORNERS := slow_cold fast_hot slow_mos_fast_rc fast_mos_slow_rc

.PHONY: crossed

crossed: $(GDS)
	@failed=""; for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  echo "== $$bench $$corner"; \
	  signoff sim benches/crossed.toml $$bench --corner $$corner || failed="$$failed $$bench/$$corner"; \
	done; done; \
	if [ -n "$$failed" ]; then echo "crossed corners failed:$$failed"; exit 1; fi

# LOGIC
RTL := $(sort $(wildcard rtl/*.sv))

rtl:
	TMPDIR=/tmp yosys -p "read_slang $(RTL) --top rx_logic; synth -top rx_logic; check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; stat"

logic_reset:
	signoff sim signoff/ikadem.toml logic_reset --corner typical

sigma_delta:
	signoff sim signoff/ikadem.toml sigma_delta --corner typical

.PHONY: logic logic_loss slip_count hold_pulse

logic: $(INSTALLED)
	signoff sim signoff/ikadem.toml logic --corner typical

logic_loss: $(INSTALLED)
	signoff sim signoff/ikadem.toml logic_loss --corner typical

# The edge quality count of a stepped ring on the plant alone, 40 seeds, outside CI (about 10 s).
slip_count: $(INSTALLED)
	$(PYTHON) benches/logic/slip_count.py 40

# The loss-of-lock cases' hold-node pulse, from the model bench's pulse deck at fast and 95 C (make model
# CORNER=fast first). The committed file names the run that made it.
HOLD_PULSE_RUN := build/signoff/ikadem.sim.model/spec/model/fast/pulse_hot/pulse.txt

hold_pulse:
	$(PYTHON) benches/logic/make_pulse.py $(HOLD_PULSE_RUN) "fast corner, 95 C, $(RUN)" > build/hold_pulse.txt
	mv build/hold_pulse.txt benches/logic/hold_pulse.txt

model: $(SIM_INPUTS)
	signoff sim signoff/ikadem.toml model --corner $(CORNER)

.PHONY: fine_toggle fine_boundaries fine_dynamics

fine_toggle: $(INSTALLED)
	signoff sim signoff/ikadem.toml fine_toggle --corner $(CORNER) --samples 0

# The fine DAC's other 32-unit boundaries, outside CI (about 600 CPU s a corner).
fine_boundaries: $(INSTALLED)
	signoff sim signoff/ikadem.toml fine_toggle_more --corner $(CORNER) --samples 0

# The logic bench's fine DAC table, from the toggle deck at fast (make fine_toggle CORNER=fast first).
FINE_DYNAMICS_RUN := build/signoff/ikadem.sim.fine_toggle/spec/fine_toggle/fast/dynamics.txt

fine_dynamics:
	cp $(FINE_DYNAMICS_RUN) benches/logic/fine_dynamics.txt

.PHONY: flow flow_plot

# The bench runs the flow itself and times its result, so it is the one way in.
flow:
	$(PYTHON) benches/flow.py

# Plotting never starts the flow.
flow_plot:
	@test -s $(FLOW_GDS) || { echo "flow_plot: no $(FLOW_GDS), run make flow first" >&2; exit 1; }
	$(PYTHON_EXE) layout/plot_layout.py --width 640 --levels 1 --max-bytes 150000 $(FLOW_GDS) doc/plots/rx_logic.png

# PLOTS
plots: channel lane model
	cp build/signoff/ikadem.sim.channel/spec/channel/typical/channel.png doc/plots/channel.png
	cp build/signoff/ikadem.sim.lane/spec/lane/$(CORNER)/lane.png doc/plots/lane.png
	cp build/signoff/ikadem.sim.model/spec/model/$(CORNER)/model_margin.png doc/plots/model_margin.png
	cp build/signoff/ikadem.sim.model/spec/model/$(CORNER)/model_trace.png doc/plots/model_trace.png

clean:
	rm -rf build

# DATASHEET
RUN ?= the last full run in build/signoff
DATASHEET_RUNS := build/signoff/ikadem build/signoff/sampler_array

.PHONY: datasheet

# The datasheet is written only from full runs of both configurations, never from signoff sim.
datasheet:
	@for run in $(DATASHEET_RUNS); do \
	  test -s $$run/report.json -a -s $$run/spec/values.csv || { echo "datasheet: no full run in $$run, run make signoff first" >&2; exit 1; }; \
	done
	$(PYTHON) doc/make_datasheet.py --run "$(RUN)" --ikadem build/signoff/ikadem/spec --sampler build/signoff/sampler_array/spec --out doc/datasheet.md

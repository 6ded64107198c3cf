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

# BUILD
build: $(INSTALLED) $(CHANNEL) $(GDS) rtl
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

pytest: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

signoff: $(SIM_INPUTS)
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

model: $(SIM_INPUTS)
	signoff sim signoff/ikadem.toml model --corner $(CORNER)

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

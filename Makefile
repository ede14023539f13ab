# Read slice: build, benches and sign-off

PYTHON ?= python3
CONFIG := signoff/read_slice.toml
CORNER ?= tt
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

.PHONY: all setup build lane delay blocks parameters logic synth flow flow_plot crossed bias_startup bias_sensitivity integrator_mismatch trim_mismatch offset_step slicer_offset window_mismatch wire2 datasheet tables test pytest signoff clean

all: build

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# Generated sources
build: setup
	$(PYTHON) channel/rlgc.py

# Transistor lane at one corner
lane: build
	signoff sim $(CONFIG) lane --corner $(CORNER)

delay: build
	signoff sim $(CONFIG) delay --corner $(CORNER)

# Block benches at one corner, outside the sign-off run
BLOCK_BENCHES := integrator clocking slicer tx_driver demux blocks
blocks: build
	for bench in $(BLOCK_BENCHES); do SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/$$bench.py || exit 1; done

# Each block's shortest bench at the crossed corners, outside the sign-off run
CROSSED := ss_cold ff_hot_low ff_slow_passives ss_fast_passives ss_high_vddq
CROSSED_BENCHES := integrator clocking slicer tx_driver demux
crossed: build
	for corner in $(CROSSED); do for bench in $(CROSSED_BENCHES); do \
		SIGNOFF_CORNER=$$corner $(PYTHON) benches/$$bench.py || exit 1; done; done

# bias_gen start-up from ramped supplies at every corner and crossed corner, outside the sign-off run
bias_startup: build
	for corner in tt ss ff $(CROSSED); do \
		SIGNOFF_CORNER=$$corner $(PYTHON) benches/bias_startup.py || exit 1; done

# Tail current shift for one sigma on each bias_gen device at ss, outside the sign-off run
bias_sensitivity: build
	SIGNOFF_CORNER=ss $(PYTHON) benches/bias_sensitivity.py --jobs 3

# 200-draw mismatch run of integrator and slicer at tt, outside the sign-off run
integrator_mismatch: build
	SIGNOFF_CORNER=tt $(PYTHON) benches/integrator_mismatch.py

# Static steps of the trim DAC over 200 mismatch draws at tt, ss and ff
trim_mismatch: build
	for corner in tt ss ff; do SIGNOFF_CORNER=$$corner $(PYTHON) benches/trim_mismatch.py || exit 1; done

# Trip shift of the slicer for one sigma on each device at tt, with four whole draws as a check
slicer_offset: build
	SIGNOFF_CORNER=tt $(PYTHON) benches/slicer_offset.py --jobs 2 --draws 4

# Offset bench's seed 11000 at tt with a 2 ps and a 1 ps maximum step, side by side
offset_step: build
	SIGNOFF_CORNER=tt $(PYTHON) benches/offset.py --compare-step 1p

# Window width under mismatch of window_gen and the integrator's window drivers, 16 seeds at ss with every wire load doubled
window_mismatch: build
	SIGNOFF_CORNER=ss SIGNOFF_WIRE=2 $(PYTHON) benches/window_mismatch.py --jobs 2

# Lane parameters of the model at tt, ss and ff: the blocks bench at each corner writes
# build/lane_parameters/CORNER.toml, which is copied to model/lane_parameters/
PARAMETER_CORNERS := tt ss ff
parameters: build
	for corner in $(PARAMETER_CORNERS); do signoff sim $(CONFIG) blocks --corner $$corner || exit 1; done
	mkdir -p model/lane_parameters
	for corner in $(PARAMETER_CORNERS); do cp build/lane_parameters/$$corner.toml model/lane_parameters/ || exit 1; done

# Every corner bench of the sign-off configuration with every wire load doubled, about
# 165 CPU minutes on 8 cores. The logic bench has no corners and no wire loads. signoff's
# own table of the run is kept as build/wire2/summary.md.
WIRE2_BENCHES ?= lane blocks delay integrator calibration
WIRE2_CORNERS ?= tt,ss,ff
WIRE2_JOBS ?= 8
wire2: build
	signoff sim $(CONFIG) $(WIRE2_BENCHES) --corner $(WIRE2_CORNERS) --at wire=2 --out build/wire2 -j $(WIRE2_JOBS); \
	status=$$?; cp build/wire2/spec/table.md build/wire2/summary.md && cat build/wire2/summary.md && exit $$status

# Results table of doc/datasheet.md from the sign-off run and make wire2
SIGNOFF_RUN ?= build/signoff/read_slice
WIRE2_RUN ?= build/wire2
datasheet: setup
	$(PYTHON) -m readslice.report datasheet --signoff $(SIGNOFF_RUN) --wire2 $(WIRE2_RUN)

# Training logic around the lane stand-in, and its synthesis
logic: build
	signoff sim $(CONFIG) logic --corner tt

synth:
	yosys -p "read_slang rtl/*.sv; synth -top slice_logic; stat"

# Training logic through the stock OpenROAD flow on ASAP7 (flow/config.mk), work folder outside
# the sources; the flow bench runs the same script in its own run folder
FLOW_WORK ?= build/flow
flow:
	./flow/run.sh $(FLOW_WORK)

# doc/logic_routed.png from the flow's GDS, drawn by KLayout's Python
flow_plot:
	"$${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module}" flow/plot.py \
		$(FLOW_WORK)/results/asap7/slice_logic/base/6_final.gds doc/logic_routed.png

tables: setup
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) sizing/sweep.py

test: pytest signoff

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build

# Nyanza receiver lane

PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/nyanza.toml
# the lane decks run through the lane bench, and the slicer's mismatch and model decks, the bias
# start-up deck and the PI's quadrant deck through their own scripts
BENCHES := $(filter-out lane lane_frontend lane_start lane_start_pi lane_loads pair slicer slicer_model bias_loaded bias_start frontend_settle pi_quadrant,$(basename $(notdir $(wildcard benches/*.sp))))

.PHONY: all test layout layout-plot lane lane-plot pair slicer slicer_model model model-plot pi-table-check frontend-linearity channel channel-plot bias-start crossed benches signoff $(BENCHES) div_demux_op_corners slicer_dlev_corners rl_corners

all: test

include rtl/logic.mk

# unit tests of the measurements, the model and the lane script, and the logic's synthesis check
test: logic-synth
	$(PYTHON) -m pytest -q tests

# whole lane at one corner, through signoff's own bench runner
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

# the same bench outside signoff, which also draws the eye at the slicer input
lane-plot:
	$(PYTHON) -m nyanza.lane --corner $(CORNER) --plot doc/img/lane_eye_$(CORNER).png

# the slicer pair's sensitivity at one corner, on its extracted layout
pair:
	signoff sim signoff/slicer_pair.toml pair --corner $(CORNER)

# slicer offset over 20 mismatch samples at one corner
slicer:
	signoff sim $(CONFIG) slicer --corner $(CORNER)

# the slicer's figures for the model and the lane at one corner
slicer_model:
	$(PYTHON) -m nyanza.slicer_model --corner $(CORNER)

# block runs, the logic on the model at +-300 ppm and the margins at 1e-12, outside signoff
model:
	$(PYTHON) -m nyanza.model_bench --corner $(CORNER)

# the model bench's two front-end runs alone and the linearity between them
frontend-linearity:
	$(PYTHON) -m nyanza.frontend_linearity --corner $(CORNER)

# the PI's whole phase table and the reduced one at one corner, with the largest gap between them
pi-table-check:
	$(PYTHON) -m nyanza.pi_table --check --corner $(CORNER)

# the same bench outside signoff at the slow corner, which also draws the bathtub
model-plot:
	$(PYTHON) -m nyanza.model_bench --corner ss --plot doc/img/bathtub.png

channel:
	$(PYTHON) -m nyanza.channel_bench

channel-plot:
	$(PYTHON) -m nyanza.channel_bench --plot

# bias block from its supplies alone, both ramp rates and orders, every corner
bias-start:
	for corner in tt ss ff ss_cold; do $(PYTHON) -m nyanza.bias_start --corner $$corner || exit 1; done

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSED := ff_hot_low ss_fast_passives ff_slow_passives
CROSSED_BENCHES := rl ctle_rest ctle_lin slicer_trim clkbuf cml_latch cml2cmos cmos_demux2 div_demux_op bias
crossed:
	for corner in $(CROSSED); do for bench in $(CROSSED_BENCHES); do \
	  $(PYTHON) -m nyanza.sim benches/$$bench.sp --corner $$corner --out build/crossed/$$bench/$$corner \
	    > build/crossed/$$bench.$$corner.txt 2>&1 || echo "$$bench $$corner failed"; done; done

# block benches: make ctle_ac CORNER=ss
$(BENCHES):
	$(PYTHON) -m nyanza.sim benches/$@.sp --corner $(CORNER)

benches: $(BENCHES)

# corner sets that the design review asks for
div_demux_op_corners:
	for c in ss_cold ff tt; do $(PYTHON) -m nyanza.sim benches/div_demux_op.sp --corner $$c || exit 1; done

slicer_dlev_corners:
	for c in ss_cold ss ff tt; do $(PYTHON) -m nyanza.sim benches/slicer_dlev.sp --corner $$c || exit 1; done

rl_corners:
	for c in tt ss ff ss_cold; do $(PYTHON) -m nyanza.sim benches/rl.sp --corner $$c || exit 1; done

# slicer offset over 20 mismatch samples at the corners that the sign-off run leaves out
.PHONY: slicer-corners
slicer-corners:
	status=0; for c in ss ff ss_cold; do \
	  signoff sim -j 2 $(CONFIG) slicer --corner $$c --out build/signoff/slicer_$$c || status=1; done; exit $$status

signoff:
	signoff run $(CONFIG)

# slicer pair layout, drawn from the kit's cells by klayout.db
PYTHON_EXE ?= /opt/eda/bin/python
layout: build/layout/slicer_pair.gds

build/layout/slicer_pair.gds: layout/slicer_pair.py
	PYTHONPYCACHEPREFIX=build/pycache $(PYTHON_EXE) layout/slicer_pair.py $@

layout-plot: build/layout/slicer_pair.gds
	PYTHONPYCACHEPREFIX=build/pycache $(PYTHON_EXE) layout/plot.py $< doc/img/slicer_pair_layout.png

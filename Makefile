# Nyanza receiver lane

PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/nyanza.toml
# the lane decks run through the lane bench, not on their own
BENCHES := $(filter-out lane lane_frontend lane_start lane_start_pi,$(basename $(notdir $(wildcard benches/*.sp))))

.PHONY: all test lane lane-plot model model-plot channel channel-plot benches signoff $(BENCHES) div_demux_op_corners slicer_dlev_corners rl_corners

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

# block runs, the logic on the model at +-300 ppm and the margins at 1e-12
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# the same bench outside signoff at the slow corner, which also draws the bathtub
model-plot:
	$(PYTHON) -m nyanza.model_bench --corner ss --plot doc/img/bathtub.png

channel:
	$(PYTHON) -m nyanza.channel_bench

channel-plot:
	$(PYTHON) -m nyanza.channel_bench --plot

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

signoff:
	signoff run $(CONFIG)

# Logic: Yosys synthesis check and the cocotb bench around the model

LOGIC_SOURCES := rtl/demux.sv rtl/cdr.sv rtl/sequencer.sv rtl/prbs_check.sv rtl/regs.sv rtl/nyanza_logic.sv
LOGIC_SYNTH_LOG := build/logic/synth.log

.PHONY: logic logic-plot logic-synth

logic:
	$(PYTHON) -m nyanza.logic_bench

logic-plot:
	$(PYTHON) -m nyanza.logic_bench --plot

# fails on a latch, an undriven net or a net with more than one driver
logic-synth:
	mkdir -p build/logic
	yosys -q -l $(LOGIC_SYNTH_LOG) -p "read_slang -I rtl $(LOGIC_SOURCES) --top nyanza_logic; \
		hierarchy -check -top nyanza_logic; proc; check -assert; synth -top nyanza_logic; check -assert; \
		select -assert-none t:*latch* t:*LATCH*; tee -o build/logic/synth_stat.txt stat"
	@if grep -i "warning" $(LOGIC_SYNTH_LOG) | grep -E -i "driver|undriven|latch"; then \
		echo "logic-synth: Yosys warned of the lines above" >&2; exit 1; fi
	@echo "logic-synth: no latch, no undriven or multiply driven net"

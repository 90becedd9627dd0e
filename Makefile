# nep-monitor-adc

CONFIG := signoff/nep_monitor_adc.toml
PYTHON ?= python3
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: all sim test pytest signoff cputime citime clean

all: build/sequencer.vvp

# sequencer for ngspice's d_cosim
build/sequencer.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

# whole channel at the typical corner
sim: build/sequencer.vvp
	signoff sim $(CONFIG) channel --corner tt | tee build/sim.log

pytest: build/sequencer.vvp
	$(PYTHON) -m pytest -q tests

# The drawn parts first, then the drawn core beside the channel, whose long channel runs
# leave most cores idle
signoff: build/sequencer.vvp layout
	signoff run signoff/core_parts.toml
	@mkdir -p build
	signoff run signoff/core.toml -j 3 > build/core_signoff.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); channel=$$?; \
	wait $$core; drawn=$$?; \
	echo "make: signoff/core.toml, from build/core_signoff.log"; cat build/core_signoff.log; \
	test $$channel -eq 0 && test $$drawn -eq 0

test: pytest signoff

# CPU time of one frame at tt and slow, one thread each
cputime: build/sequencer.vvp
	$(PYTHON) scripts/cputime.py

# wall time of the whole CI run
citime:
	@mkdir -p build
	$(PYTHON) scripts/cputime.py --test

# sequencer through the stock OpenROAD flow, into build/flow
.PHONY: flow
flow:
	$(PYTHON) scripts/sequencer_flow.py

# drawn parts of the core, from the kit's PCells
.PHONY: layout
layout:
	@mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/draw_core.py

# widths of codes 509 to 514 from single-burst frames at tt and slow, outside CI
.PHONY: msb-sweep
msb-sweep: build/sequencer.vvp
	$(PYTHON) scripts/msb_sweep.py --config benches/sweep.toml $(MSB_SWEEP_ARGS)

# two-point fit of the six linearity charges, each its own single-burst frame, outside CI
# FRAME_LINE_CONFIG = benches/sweep.toml runs them on the schematic core
FRAME_LINE_CONFIG ?= benches/frame_line.toml
.PHONY: frame-line
frame-line: build/sequencer.vvp layout
	$(PYTHON) scripts/frame_line.py --config $(FRAME_LINE_CONFIG) $(FRAME_LINE_ARGS)

clean:
	rm -rf build

# block benches at the crossings of the supply and temperature ranges, outside CI
CROSSINGS_OUT ?= build/crossings
.PHONY: crossings
crossings:
	@mkdir -p $(dir $(CROSSINGS_OUT))
	{ date -u; signoff run benches/crossings.toml -j 2 --out $(CROSSINGS_OUT) 2>&1; echo $$? > $(CROSSINGS_OUT).status; } | tee $(CROSSINGS_OUT).log
	@exit $$(cat $(CROSSINGS_OUT).status)

# one frame's OUT, V0 and phases at tt, drawn into doc/frame.png
.PHONY: plots
plots: build/sequencer.vvp layout
	$(PYTHON) scripts/plot_frame.py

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

signoff: build/sequencer.vvp
	signoff run $(CONFIG)

test: pytest signoff

# CPU time of one frame at tt and slow, one thread each
cputime: build/sequencer.vvp
	$(PYTHON) scripts/cputime.py

# wall time of the whole CI run
citime:
	@mkdir -p build
	$(PYTHON) scripts/cputime.py --test

clean:
	rm -rf build

# abotemp: build, demo and test targets. Run from the project's root.
#   make demo   the whole macro at typical (the tran bench through signoff, tt corner)
#   make test   pytest, the sequencer's Verilator bench, and `signoff run` (every bench, every corner)
# Built files go to build/ and are never committed.

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
COSIM   := build/cosim/abotemp_seq_cosim.so
CONFIG  := signoff/abotemp.toml

.PHONY: all cosim venv demo test pytest seq_rtl signoff clean

all: cosim

# The sequencer as a Verilator library for ngspice's d_cosim. vlnggen names the library
# after the first .v argument; no -march flags.
$(COSIM): rtl/abotemp_seq_cosim.v rtl/abotemp_seq.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module abotemp_seq_cosim -Wno-fatal \
	  ../../rtl/abotemp_seq_cosim.v ../../rtl/abotemp_seq.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(COSIM)

cosim: $(COSIM)

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest

venv: $(PYTHON)

demo: cosim
	signoff sim $(CONFIG) tran --corner tt

pytest: venv
	$(PYTHON) -m pytest -q tests

seq_rtl:
	bash benches/seq_rtl.sh

signoff: cosim
	signoff run $(CONFIG)

test: pytest seq_rtl signoff

clean:
	rm -rf build/cosim build/seq_rtl build/signoff

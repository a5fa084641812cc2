# abotemp: build, demo and test targets. Run from the project's root.
#   make demo   the whole macro at typical (the tran bench through signoff, tt corner)
#   make test   the core's layout, pytest, the sequencer's Verilator bench, and `signoff run`
#               (every bench, every corner)
#   make signoff_core   `signoff run` on the drawn core's own configuration
# Built files go to build/ and are never committed.

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
COSIM   := build/cosim/abotemp_seq_cosim.so
CONFIG  := signoff/abotemp.toml
LAYOUT  := build/layout/abotemp_core.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# At most four simulations at once: eight single-thread ngspice runs share the memory bus and
# took about a quarter more CPU time each
JOBS    ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

.PHONY: all cosim venv demo test pytest seq_rtl signoff signoff_core layout layout_png crossings clean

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

# The drawn core: Magic draws it from the kit's device generators and writes the GDS that
# signoff checks and extracts. Always rebuilt (about a second), so a patched script is never stale.
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/abotemp_core.tcl \
	  < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	test -f $(LAYOUT) || { tail -20 build/layout/magic.log; exit 1; }

# The committed picture of the core, drawn by a short KLayout script (klayout -zz, no Debian
# package needed) with the kit's layer colours.
layout_png: layout
	mkdir -p doc
	klayout -zz -r layout/abotemp_core_png.py -rd gds=$(LAYOUT) \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/abotemp_core.png

demo: cosim
	signoff sim $(CONFIG) tran --corner tt

pytest: venv
	$(PYTHON) -m pytest -q tests

seq_rtl:
	bash benches/seq_rtl.sh

signoff: cosim
	signoff run $(CONFIG) -j $(JOBS)

signoff_core: layout
	signoff run signoff/abotemp_core.toml -j $(JOBS)

test: layout pytest seq_rtl signoff signoff_core

# Each block's shortest bench at the crossings of the specification's ranges, once, outside CI
# (tests/cases/crossings.toml: fast and hot at 1.62 V, passives against transistors both ways).
CROSSINGS := ff_hot_lowv,ss_cold_rclow,ff_hot_rchigh
crossings: cosim layout
	signoff sim tests/cases/crossings.toml startup bias_loop drv sel_filt hold core_dc pd \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings | tee build/crossings.log

clean:
	rm -rf build/cosim build/seq_rtl build/signoff build/layout build/extracted
